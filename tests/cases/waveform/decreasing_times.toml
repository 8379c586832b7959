# Project-made waveform file case, see README.txt.

[models]
waveform = [[0.0, 0.0], [0.6, 0.2], [0.5, 0.5], [1.6, 0.8], [2.4, 1.0]]
