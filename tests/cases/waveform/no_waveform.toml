# Project-made waveform file case, see README.txt.

[models]
