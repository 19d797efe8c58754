# ============================================================================
# __init__.py   montane-therm model of errors and noise
# ============================================================================
"""Transfer of the sensor from fitted device laws, and its long records.

law       device laws, swept devices and the closed form
fit       fits of the laws to block sweeps
core      the core loop, mirror ratios and buffer offset solved per temperature
extract   model points of a range from the block sweeps
blocks    decks of the block runs, the whole circuit and its noise
mismatch  Pelgrom terms of the kit and model mismatch samples
bench     the signoff command bench `model`
records   two-point trim in 1 C steps and 1,000 mismatch samples
readout   the readout's arithmetic in double precision, with its ADC
curvature the readout's curvature coefficients and commit windows
"""
