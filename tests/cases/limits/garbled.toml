name = "garbled"
words = 16
bits = [32
