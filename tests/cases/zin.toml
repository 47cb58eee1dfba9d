# Hand-worked cases of the model's Zin functions (package liawake_zin in
# model/liawake_lna.sv), run by tests/model/zin_tests.py. SI units; the
# tolerances are relative.

# Re[Zin] = Cd / (Gm Ccb) = 32e-15 / (64e-3 * 10e-15) = 50 ohm
[re50]
function = "re_zin"
args = [32e-15, 64e-3, 10e-15]    # Cd, Gm, Ccb
expect = 50.0
tolerance = 1e-4

# the Miller term Ccb (1 + Gm Rd) = 10 fF * (1 + 6.4) = 74 fF
[miller]
function = "c_miller"
args = [10e-15, 64e-3, 100.0]     # Ccb, Gm, Rd
expect = 74e-15
tolerance = 1e-4

# the two forms on round values, then the model at the tt parameters with
# Ld and Ls each raised by a factor: f_H must fall with Ld, f_L with Ls,
# and f_L must not move with Ld (f_high is symmetric in Ls and Ld, so only
# f_low shows a swapped argument)
# f_high(0.2 nH, 0.2 nH, 1 pF) = 1 / (2 pi 2e-11 s) = 7.957747 GHz
# f_low(0.1 nH, 0.1 pF, 0.9 pF, 0.2 S, 50 ohm) = 1 / (2 pi sqrt(1e-21) s) = 5.032921 GHz
[crossings]
forms = [
  {function = "f_high", args = [0.2e-9, 0.2e-9, 1e-12], expect = 7.957747e9},
  {function = "f_low", args = [0.1e-9, 0.1e-12, 0.9e-12, 0.2, 50.0], expect = 5.032921e9},
]
tolerance = 1e-4
params = "model/params_tt.svh"
raise = 1.5
unmoved = 1e-9

# the model at these parameters runs, and with each one left out it ends
# in its own $fatal naming that parameter
[missing-parameter]
params = "model/params_tt.svh"
