# Project-made waveform file case, see README.txt.

[models]
slew_ps = 64.5
waveform = [[0.0, 0.0], [0.6, 0.2], [1.0, 0.5], [1.6, 0.8], [2.4, 1.0]]
