"""colamp measurement code: turns the benches' waveform files into figures.

held       reads a bench's wrdata file and the held samples of the modulator load
function   post of the function bench: gain at 1 kHz from sine fits of output and input samples
staircase  post of the staircase bench: least-squares gain and INL over a five-level staircase
"""
