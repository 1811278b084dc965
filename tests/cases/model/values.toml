# Small-signal value sets for the loop model tests, in siemens, ohms and farads

# design at typical
[typical]
gm1 = 164e-6
go1 = 1.25e-6
gm2 = 432e-6
go2 = 4.2e-6
gmv = 49.5e-6
rv = 20.1e3
gm7 = 380e-6
go_g8 = 243e-6
gm9 = 0.97e-3
gm10 = 1.84e-3
go3 = 17.9e-6
rc = 2125.0
cc1 = 5.0e-12
cc2 = 0.30e-12
cl = 200e-12
c_n1 = 1.03e-12
c_n2 = 64e-15
c_fol = 17e-15
c_join = 32e-15
c_g8 = 198e-15
c_out = 153e-15
c_n1_n2 = 22e-15
c_n2_fol = 14e-15
c_n1_out = 82e-15
c_fol_out = 9e-15
c_n1_fol = 3e-15

# The design of Section III of the paper, with RC as tuned there. We take 40 dB for
# each stage and put gm3 on M9 behind a unity mirror (gm7 = go_g8, gm9 = gm3).
[paper]
gm1 = 140e-6
go1 = 1.4e-6
gm2 = 500e-6
go2 = 5e-6
gmv = 11.099e-6
rv = 90.1e3
gm7 = 500e-6
go_g8 = 500e-6
gm9 = 500e-6
gm10 = 500e-6
go3 = 5e-6
rc = 3e3
cc1 = 10e-12
cc2 = 0.3e-12
cl = 500e-12
c_n1 = 50e-15
c_n2 = 50e-15
c_fol = 20e-15
c_join = 20e-15
c_g8 = 50e-15
c_out = 100e-15

# rv ten times the design value, the follower's gain kept; this leaves a pole-zero
# pair under the unity frequency
[doublet]
based_on = "typical"
rv = 201e3
gmv = 4.95e-6

# RC nine times too high
[low_margin]
based_on = "typical"
rc = 20e3

# At the design, c_out is under 0.1 % of cl and c_n1_fol 1 % of cc2, so doubling
# either stays inside the tolerances. Here every capacitance, with all fifteen
# bridges, is large enough that doubling it shows.
[exaggerated]
based_on = "typical"
c_n1 = 1.5e-12
c_n2 = 0.1e-12
c_fol = 0.1e-12
c_join = 0.3e-12
c_g8 = 0.3e-12
c_out = 20e-12
c_n1_n2 = 30e-15
c_n1_fol = 60e-15
c_n1_join = 0.5e-12
c_n1_g8 = 10e-15
c_n1_out = 0.1e-12
c_n2_fol = 30e-15
c_n2_join = 20e-15
c_n2_g8 = 20e-15
c_n2_out = 10e-15
c_fol_join = 50e-15
c_fol_g8 = 20e-15
c_fol_out = 30e-15
c_join_g8 = 10e-15
c_join_out = 0.3e-12
c_g8_out = 30e-15
