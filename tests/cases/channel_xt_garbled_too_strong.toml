# Garbled channel parameters: channel/params.toml with one edit, an inductive coupling that parses but that the ladder cannot build (K above 1).
# expect: [coupling] lm_over_l too large
# Parameters of the project's channel model: a 100 ohm differential board trace with one
# connector (see the module tl/channel.py for the equations). Regenerate the netlist with
#   python -m tl.channel channel/params.toml channel/channel.spice
# Each side is modelled as an uncoupled 50 ohm single-ended line to ground.

[trace]
# FR-4 class stripline, about 100 mm: delay 650 ps plus the connector's.
length_mm = 100.0            # trace length (mm)
z0_ohm = 50.0                # one side, uncoupled: 100 ohm differential (ohm)
er_eff = 3.8                 # stripline: the laminate's, FR-4 class near 5 GHz (1)
tan_delta = 0.025            # dielectric loss tangent, FR-4 class near 5 GHz (1)
rdc_ohm_per_m = 14.0         # 75 um x 17.5 um copper: 13.1 ohm/m, plus the planes (ohm/m)
# Skin coefficient: R(f) = Rdc + Rs sqrt(f). A smooth-copper 75 um stripline gives an
# estimated 2.5e-3 to 3e-3; this is about 2.7 times that (rough foil, narrow trace), the
# lossy end of FR-4 class, so that about 100 mm reaches the specification's 7 dB at
# 5.12 GHz within the delay budget.
rs_ohm_per_m_rthz = 7.4e-3   # (ohm/(m sqrt(Hz)))

[connector]
# One connector at the far end of the trace: a short capacitive discontinuity.
z_ohm = 42.0                 # impedance of the connector section (ohm)
delay_ps = 15.0              # connector delay (ps)
sections = 2                 # lumped L-C-L sections: 7.5 ps each, cut-off near 40 GHz (1)

[ladder]
# The ladder carries the loss with a fraction k of the delay; a lossless T line the rest.
sections = 20                # pi sections: 65 ps of ladder delay in 3.25 ps sections (1)
delay_fraction = 0.1         # k, fraction of the trace delay in the ladder (1)
skin_branches = 8            # parallel R-L branches a section (1)
dielectric_branches = 8      # series R-C shunt branches a section (1)
fit_fmin_hz = 1.0e7          # low edge of the branch fit band (Hz)
fit_fmax_hz = 4.0e10         # high edge of the branch fit band, twice the figure's 20 GHz (Hz)
match_hz = 5.12e9            # the ladder's L and C equal k L' and k C' here: Nyquist (Hz)
t_rel = 10.0                 # ngspice T element `rel`: fewer breakpoints, faster transient (1)

[coupling]
# The coupled form only: channel/channel_xt.spice, regenerated with
#   python -m tl.channel --coupled channel/params.toml channel/channel_xt.spice
# channel/channel.spice does not read this table. The victim's pair and a neighbouring
# lane's pair (the aggressor) side by side, the aggressor's p trace beside the victim's n
# trace over the whole trace and through the connector; the other traces do not couple.
# The reason for the size: a noisy host board. A module's host lanes are routed at tight
# pitch, and the breakout from the module's connector runs as microstrip, where the field is
# partly in air: inductive coupling exceeds capacitive, so far-end crosstalk does not cancel
# as it would in a homogeneous stripline. That inequality is put here over the whole length
# (a simplification). Sizing: differential FEXT -30 dB at 5.12 GHz and differential NEXT
# -35 dB there (the near-end crosstalk's power averaged over one ripple period, 1/(2 T),
# centred on 5.12 GHz: NEXT ripples by about +-3 dB with the round trip). For weak coupling
# the differential NEXT is about (kl + kc) / 8 and the differential FEXT about
# w T (kl - kc) |SDD21| / 4, since only one trace of each pair couples (half the drive,
# half the pick-up). kl and kc below are the pair that meets both through tl.channel's own
# coupled_transfers, rounded to 3 digits (figures: tl.channel.coupled_figures).
lm_over_l = 0.6           # kl = Lm' / L' of the two neighbouring traces (1)
cm_over_c = 0.0630           # kc = Cm' / C' (C': the Maxwell diagonal, kept at the uncoupled C') (1)
