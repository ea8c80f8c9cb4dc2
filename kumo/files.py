import os
import pathlib
import tempfile


class OutputError(RuntimeError):
    """A place that the generators were asked to write and cannot."""


def folder(value, option, created=None):
    """Create and probe an output folder; each folder made here is appended to `created`."""
    if value is None or not str(value).strip():
        raise OutputError(f"{option}: an empty path names no folder")
    place = pathlib.Path(value)
    missing = []
    for parent in (place, *place.parents):
        if os.path.lexists(parent):
            break
        missing.append(parent)
    try:
        for parent in reversed(missing):
            parent.mkdir()
            if created is not None:
                created.append(parent)
        with tempfile.TemporaryFile(dir=place):
            pass
    except OSError as error:
        raise OutputError(f"{option} {value}: cannot write there ({error.strerror or error})") from None
    return place


def umask():
    """The process's umask, read without setting it, since the runner's threads write files meanwhile."""
    try:
        for line in pathlib.Path("/proc/self/status").read_text().splitlines():
            if line.startswith("Umask:"):
                return int(line.split()[1], 8)
    except (OSError, ValueError, IndexError):
        pass
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def staged(path, text=None, writer=None):
    """A temporary file beside `path` holding `text`, or whatever `writer` puts into the path it is handed.

    mkstemp makes the file 0600, so it is given the mode that open() would give a new file.
    """
    path = pathlib.Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        os.chmod(temporary, 0o666 & ~umask())
        if writer is None:
            pathlib.Path(temporary).write_text(text)
        else:
            writer(temporary)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise
    return pathlib.Path(temporary)


def write_whole(path, text=None, writer=None):
    """Write a file under a temporary name and rename it into place, so no reader sees half of it."""
    os.replace(staged(path, text, writer), path)
    return pathlib.Path(path)


class Outputs:
    """The folders and files of one generator run, written together at the end or not at all.

    Folders are made and probed when asked for, so that a bad one is named before any work. If the
    run fails, the folders that it made are removed again and no file is touched.
    """

    def __init__(self):
        self.created = []
        self.files = {}

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None:
            self.discard()
        return False

    def folder(self, value, option):
        return folder(value, option, self.created)

    @staticmethod
    def target(path):
        """The path, once it is known to be free or a file that can be replaced."""
        path = pathlib.Path(path)
        if os.path.lexists(path) and not path.is_file():
            raise OutputError(f"{path} is in the way: it is not a file that can be replaced")
        return path

    def add(self, path, text=None, writer=None):
        """A file to write at commit: `text`, or a `writer` of the temporary path it is handed."""
        path = self.target(path)
        if path in self.files:
            raise OutputError(f"{path} would be written twice")
        self.files[path] = (text, writer)
        return path

    def commit(self):
        """Write every file, keeping each old one until all new ones are in place."""
        for path in self.files:
            self.target(path)
        temporaries, replaced = {}, []
        try:
            for path, (text, writer) in self.files.items():
                try:
                    temporaries[path] = staged(path, text, writer)
                except (OSError, RuntimeError) as error:
                    raise OutputError(f"{path}: cannot write it ({getattr(error, 'strerror', None) or error})") \
                        from None
            for path, temporary in temporaries.items():
                backup = None
                if path.exists():
                    backup = staged(path, "")
                    os.replace(path, backup)
                replaced.append((path, backup))
                os.replace(temporary, path)
        except OSError as error:
            for path, backup in reversed(replaced):
                if backup is None:
                    path.unlink(missing_ok=True)
                else:
                    os.replace(backup, path)
            raise OutputError(f"{error.filename or 'a file'}: cannot write it ({error.strerror or error})") from None
        finally:
            for temporary in temporaries.values():
                temporary.unlink(missing_ok=True)
        for _, backup in replaced:
            if backup is not None:
                backup.unlink(missing_ok=True)
        return list(self.files)

    def discard(self):
        """Remove the folders that this run made, deepest first, where nothing else has been put."""
        for place in reversed(self.created):
            try:
                place.rmdir()
            except OSError:
                pass
        self.created = []
