# Garbled channel parameters: channel/params.toml with one edit, length_mm given as a string.
# expect: length_mm must be a number
[trace]
length_mm = "100.0"
z0_ohm = 50.0
er_eff = 3.8
tan_delta = 0.025
rdc_ohm_per_m = 14.0
rs_ohm_per_m_rthz = 7.4e-3
[connector]
z_ohm = 42.0
delay_ps = 15.0
sections = 2
[ladder]
sections = 20
delay_fraction = 0.1
skin_branches = 8
dielectric_branches = 8
fit_fmin_hz = 1.0e7
fit_fmax_hz = 4.0e10
match_hz = 5.12e9
t_rel = 10.0
