import os
import pathlib
import tempfile


class OutputError(RuntimeError):
    """A place that the generators were asked to write and cannot."""


def folder(value, option):
    """Create and probe an output folder before anything is written into it."""
    if value is None or not str(value).strip():
        raise OutputError(f"{option}: an empty path names no folder")
    place = pathlib.Path(value)
    try:
        place.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=place):
            pass
    except OSError as error:
        raise OutputError(f"{option} {value}: cannot write there ({error.strerror or error})") from None
    return place


def write_whole(path, text=None, writer=None):
    """Write a file under a temporary name and rename it into place, so no reader sees half of it.

    Give either `text` or `writer`, a function that writes the temporary path it is handed.
    """
    path = pathlib.Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        if writer is None:
            pathlib.Path(temporary).write_text(text)
        else:
            writer(temporary)
        os.replace(temporary, path)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise
    return path
