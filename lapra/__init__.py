"""LAPRA measurement code: figures from ngspice `wrdata` waveforms.

wave     read_wrdata            wrdata text columns -> named (x, y) arrays
freq     edge_times, frequency  threshold crossings, ring frequency (Hz)
tuning   tuning                 fmin, fmax, range, bow_pct, fabs of the f(vin) curve
trim     calibrate, code, inl_lsb, nonmonotonic_steps   two-point trim and staircase
current  average_current        mean supply current magnitude (A)
loop     loop_gain, phase_margin                        double-injection loop gain
startup  valid_us               first valid code after enable (us)

Every function raises ValueError on missing, garbled or too-short input; none returns a
silent zero.
"""
