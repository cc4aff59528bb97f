"""tl.plant: decisions from a hand-made linear parameter set with known crossings of the pads'
differential levels (both pads read, their targets from the ladder's tap pairs), the trim's
order with mc tracking lc, swap, offset, settling, the analog side's start-up, and the strict
reader (a missing pad_n field fails as a pad_p one does)."""

import copy
import json
import math
import re
from pathlib import Path

import pytest

from tl import plant

Z_STEP_V = 0.010                # rep per z code
LADDER_V = [1.0, 1.3, 1.6165, 1.9615]
TARGET_V = [-0.3205, -0.1055, 0.1055, 0.3205]      # (t_L - t_(3-L)) / 3, by hand


def line(at32, slope, n):
    """at32 + slope (code - 32) for code 0 .. n - 1."""
    return [at32 + slope * (c - 32) for c in range(n)]


def linear_params():
    """Levels linear in every code, noise 0, offset 0; levels 2 and 3 the mirror of 1 and 0
    (pad_n[L] = pad_p[3 - L]). Per code, at the pads:

        | level | pad_p at 32 | pad_n at 32 | pad_p mc, lc   | pad_n mc, lc   | diff mc, lc    |
        | 0     | 1.2         | 1.5         | -3.0, -1.5 mV  | -1.0, -0.5 mV  | -2.0, -1.0 mV  |
        | 1     | 1.3         | 1.4         | -3.0, -0.5 mV  | -1.0, -1.5 mV  | -2.0, +1.0 mV  |

    so diff1 = -0.1 - 0.002 (mc - 32) + 0.001 (lc - 32) and diff0 = -0.3 - 0.002 (mc - 32) -
    0.001 (lc - 32) (V), as -k D and -k S move with IM = 2 IL steps. Targets (ladder 1.0, 1.3,
    1.6165, 1.9615): level 0 (1.0 - 1.9615) / 3 = -0.3205, level 1 (1.3 - 1.6165) / 3 =
    -0.1055. Crossings by hand:
    z:  rep(z) = 1.0 + 0.010 z against ext 1.1305: the last code not above is 13.
    m1: diff1 at lc 32 above -0.1055 while -0.002 (mc - 32) > -0.0055: mc <= 34 (-0.104; 35
        gives -0.106, the target crossed by one code).
    lc: mc = 34 + floor((lc - 32) / 2); diff0 = -0.304 - 0.002 floor(u / 2) - 0.001 u (u =
        lc - 32) above -0.3205 while that sum > -0.0165: u = 8 (-0.016), not 9 (-0.017): lc 40,
        mc tracked to 38. (lc alone, mc held at 34, would give u = 16: lc 48.)
    mc: diff1 at lc 40 above -0.1055 while -0.002 (mc - 32) > -0.0135: mc 38 (m3), as tracked.
    lc again: mc tracked from m3 38 at lc 40, m1' = 38 - floor(8 / 2) = 34 = m1: the same search
        as the second, lc 40, mc 38."""
    def curves(levels, n):
        return [line(a, k, n) for a, k in levels]
    return {
        "note": "hand-made linear test set",
        "ladder_v": list(LADDER_V),
        "ext_v": 1.1305,
        "rep_v": [1.0 + Z_STEP_V * z for z in range(32)],
        "pad_p_ref_v": [1.2, 1.3, 1.4, 1.5],
        "pad_p_mc_v": curves([(1.2, -0.003), (1.3, -0.003), (1.4, -0.001), (1.5, -0.001)], 64),
        "pad_p_lc_v": curves([(1.2, -0.0015), (1.3, -0.0005), (1.4, -0.0015), (1.5, -0.0005)], 64),
        "pad_p_z_v": curves([(1.2, 0.0), (1.3, 0.0), (1.4, 0.0), (1.5, 0.0)], 32),
        "pad_n_ref_v": [1.5, 1.4, 1.3, 1.2],
        "pad_n_mc_v": curves([(1.5, -0.001), (1.4, -0.001), (1.3, -0.003), (1.2, -0.003)], 64),
        "pad_n_lc_v": curves([(1.5, -0.0005), (1.4, -0.0015), (1.3, -0.0005), (1.2, -0.0015)], 64),
        "pad_n_z_v": curves([(1.5, 0.0), (1.4, 0.0), (1.3, 0.0), (1.2, 0.0)], 32),
        "cmp_offset_v": 0.0,
        "cmp_offset_sigma_v": 0.005,
        "cmp_noise_v_rms": 0.0,
        "bias_settle_ns": 1000.0,
        "code_settle_ns": 50.0,
        "z_settle_ns": 40.0,
        "sense_settle_ns": 30.0,
        "wake_settle_ns": 100.0,
        "cmp_decision_ns": 2.0,
    }


def awake_plant(data=None, **kwargs):
    """Plant awake and settled from t = 0 (sleep fell at -2000 ns)."""
    p = plant.params_from_dict(data or linear_params())
    pl = plant.Plant(p, **kwargs)
    pl.set_inputs(-2000.0, sleep=0)
    return pl


def decide_at(pl, t, **inputs):
    pl.set_inputs(t, **inputs)
    return pl.decide(t + 1000.0)        # long after every settle time


# ------------------------------------------------------------------ known crossings

def test_targets_and_differential_by_hand():
    p = plant.params_from_dict(linear_params())
    assert plant.TAP_LEG_RATIO == pytest.approx(1 / 3)
    assert [plant.target_v(p, k) for k in range(4)] == pytest.approx(TARGET_V, abs=1e-12)
    # level 1 at mc 34, lc 40: pad_p 1.3 - 0.006 - 0.004 = 1.290, pad_n 1.4 - 0.002 - 0.012 =
    # 1.386; level 0 at mc 38, lc 40: pad_p 1.2 - 0.018 - 0.012 = 1.170, pad_n 1.5 - 0.006 -
    # 0.004 = 1.490
    assert plant.pad_v(p, 1, 34, 40, 16) == pytest.approx(1.290)
    assert plant.pad_v(p, 1, 34, 40, 16, pad="n") == pytest.approx(1.386)
    assert plant.pad_diff_v(p, 1, 34, 40, 16) == pytest.approx(-0.096)
    assert plant.pad_diff_v(p, 0, 38, 40, 16) == pytest.approx(-0.320)
    # sel 2 + k: a - b = diff - target_k
    assert plant.sense_v(p, 2, 16, 38, 40, 0) == pytest.approx(-0.320 + 0.3205)
    assert plant.sense_v(p, 3, 16, 34, 40, 1) == pytest.approx(-0.096 + 0.1055)
    with pytest.raises(plant.PlantError):
        plant.pad_v(p, 1, 32, 32, 16, pad="q")


def test_tracked_mc_is_half_rate_with_floor_and_clamps():
    assert plant.tracked_mc(34, 32) == 34
    assert plant.tracked_mc(34, 40) == 38 and plant.tracked_mc(34, 41) == 38
    assert plant.tracked_mc(34, 9) == 34 - 12          # floor(-23 / 2) = -12, not -11
    assert plant.tracked_mc(34, 31) == 33
    assert plant.tracked_mc(3, 0) == 0                  # 3 - 16: clamped at 0
    assert plant.tracked_mc(60, 63) == 63               # 60 + 15: clamped at the ceiling
    assert plant.tracked_mc(50, 48, code_max=52) == 52  # 50 + 8 at a ceiling of 52


def test_ideal_codes_by_hand():
    ideal = plant.ideal_codes(plant.params_from_dict(linear_params()))
    assert ideal == plant.IdealCodes(z=13, mc=38, lc=40)


def test_ideal_codes_read_pad_n():
    # pad_n's level 1 0.010 V lower (pad_p unchanged): diff1 0.010 higher. m1: -0.002 (mc - 32)
    # > -0.0155: 39. lc: diff0 = -0.314 - 0.002 floor(u / 2) - 0.001 u > -0.3205, the sum above
    # -0.0065: u 3 (-0.005), not 4 (-0.008): lc 35, mc tracked to 40. mc at lc 35: -0.002 (mc -
    # 32) > -0.0185: m3 41. lc again from m1' = 41 - floor(3 / 2) = 40: diff0 = -0.316 - 0.002
    # floor(u / 2) - 0.001 u > -0.3205, the sum above -0.0045: u 2 (-0.004), not 3 (-0.005): lc
    # 34, mc 40 + 1 = 41. A plant that read pad_p alone would not see the change.
    data = linear_params()
    data["pad_n_ref_v"][1] -= 0.010
    assert plant.ideal_codes(plant.params_from_dict(data)) == plant.IdealCodes(z=13, mc=41, lc=34)


def test_ideal_level_codes_follow_the_z_given():
    # pad_n at level 1 moved by z: V_n,z[1](z) = 1.4 - 0.002 (z - 16), so diff1 is 0.002 V
    # higher a code of z. At z 13 (the ideal): diff1 0.006 lower: m1 31, lc: diff0 = -0.298 -
    # 0.002 floor(u / 2) - 0.001 u > -0.3205 up to u = 11: lc 43, mc tracked to 36; mc at lc 43:
    # -0.002 (mc - 32) > -0.0105: m3 37, one above the tracked 36. lc again from m1' = 37 -
    # floor(11 / 2) = 32: diff0 = -0.3 - 0.002 floor(u / 2) - 0.001 u > -0.3205 up to u = 10:
    # lc 42, mc 32 + 5 = 37 (three searches would leave lc 43). At z 14 (0.004 lower): m1 32,
    # lc 42, m3 37 as tracked, lc 42 again, mc 37. At z 12 (0.008 lower): m1 30, lc 44, m3 36 as
    # tracked, lc 44 again, mc 36.
    data = linear_params()
    data["pad_n_z_v"][1] = [1.4 - 0.002 * (z - 16) for z in range(32)]
    p = plant.params_from_dict(data)
    assert plant.ideal_codes(p) == plant.IdealCodes(z=13, mc=37, lc=42)
    assert plant.ideal_codes(p, z=13) == plant.IdealCodes(z=13, mc=37, lc=42)
    assert plant.ideal_codes(p, z=14) == plant.IdealCodes(z=14, mc=37, lc=42)
    assert plant.ideal_codes(p, z=12) == plant.IdealCodes(z=12, mc=36, lc=44)
    for bad in (-1, 32, 13.0, True, "13"):
        with pytest.raises(plant.PlantError):
            plant.ideal_codes(p, z=bad)


def test_termination_decision_flips_between_13_and_14():
    pl = awake_plant()
    assert decide_at(pl, 0, sel=1, z=13) == 0           # rep 1.130 below ext 1.1305
    assert decide_at(pl, 2000, sel=1, z=14) == 1        # rep 1.140 above


def test_level_1_decision_flips_between_34_and_35_both_swaps():
    # diff1 at lc 32: -0.104 at mc 34 (above -0.1055: d = 1), -0.106 at 35
    pl = awake_plant()
    assert decide_at(pl, 0, sel=3, level=1, mc=34) == 1
    assert decide_at(pl, 2000, sel=3, level=1, mc=35) == 0
    assert decide_at(pl, 4000, sel=3, level=1, mc=34, swap=1) == 0     # out_p inverted
    assert decide_at(pl, 6000, sel=3, level=1, mc=35, swap=1) == 1


def test_level_0_decision_flips_between_lc_40_and_41_both_swaps():
    # mc 38: diff0 = -0.312 - 0.001 (lc - 32): -0.320 at 40 (above -0.3205), -0.321 at 41
    pl = awake_plant()
    assert decide_at(pl, 0, sel=2, level=0, mc=38, lc=40) == 1
    assert decide_at(pl, 2000, sel=2, level=0, mc=38, lc=41) == 0
    assert decide_at(pl, 4000, sel=2, level=0, mc=38, lc=40, swap=1) == 0
    assert decide_at(pl, 6000, sel=2, level=0, mc=38, lc=41, swap=1) == 1


def test_mirror_levels_against_their_targets():
    # level 2 is level 1's mirror: diff2 = +0.1 + 0.002 (mc - 32) - 0.001 (lc - 32) against
    # +0.1055: below at mc 34 (0.104), above at 35 (0.106); level 3 likewise against +0.3205
    pl = awake_plant()
    assert decide_at(pl, 0, sel=4, level=2, mc=34) == 0
    assert decide_at(pl, 2000, sel=4, level=2, mc=35) == 1
    assert decide_at(pl, 4000, sel=5, level=3, mc=38, lc=40) == 0       # +0.320
    assert decide_at(pl, 6000, sel=5, level=3, mc=38, lc=41) == 1       # +0.321


def test_level_against_another_tap():
    # level 1 held, compared with level 2's target (sel 4): diff1 -0.1 at mc 32 is below +0.1055
    pl = awake_plant()
    assert decide_at(pl, 0, sel=4, level=1, mc=32) == 0


def test_swap_inverts_out_p():
    pl = awake_plant()
    assert decide_at(pl, 0, sel=3, level=1, mc=30, swap=0) == 1
    assert decide_at(pl, 2000, sel=3, level=1, mc=30, swap=1) == 0
    assert decide_at(pl, 4000, sel=3, level=1, mc=55, swap=1) == 1


def test_offset_is_common_to_both_swaps():
    # sel 0: a = b, so the offset alone decides, and swap does not change out_p
    for offset, expected in ((0.003, 1), (-0.003, 0)):
        pl = awake_plant(offset_v=offset)
        assert decide_at(pl, 0, sel=0, swap=0) == expected
        assert decide_at(pl, 2000, sel=0, swap=1) == expected


def test_offset_moves_the_crossing_by_offset_over_step():
    # +10 mV on a - b at swap 0: out_p = 1 while diff1 > -0.1155, i.e. mc <= 39 (5 codes of 2 mV
    # beyond the crossing at 34/35); with swap 1 the same offset works the other way
    pl = awake_plant(offset_v=0.010)
    assert decide_at(pl, 0, sel=3, level=1, mc=39) == 1      # diff -0.114
    assert decide_at(pl, 2000, sel=3, level=1, mc=40) == 0   # diff -0.116
    # swap 1: out_p = 1 when -0.1055 - diff + 0.010 > 0, i.e. diff < -0.0955: mc >= 30
    assert decide_at(pl, 4000, sel=3, level=1, mc=29, swap=1) == 0   # diff -0.094
    assert decide_at(pl, 6000, sel=3, level=1, mc=30, swap=1) == 1   # diff -0.096


def test_file_offset_is_used_when_none_given():
    data = linear_params()
    data["cmp_offset_v"] = -0.002
    pl = awake_plant(data)
    assert pl.offset_v == -0.002
    assert decide_at(pl, 0, sel=0) == 0


def test_noise_is_seeded_and_has_the_stated_rms():
    data = linear_params()
    data["cmp_noise_v_rms"] = 0.001
    a = awake_plant(data)
    b = awake_plant(data)
    # a - b = 0: out_p is the sign of the noise; same seed, same answers, about half ones
    seq_a = [decide_at(a, 3000.0 * i, sel=0) for i in range(400)]
    seq_b = [decide_at(b, 3000.0 * i, sel=0) for i in range(400)]
    assert seq_a == seq_b
    assert 150 < sum(seq_a) < 250
    # at +1 sigma of signal, about 84 % ones
    c = awake_plant(data, offset_v=0.001)
    ones = sum(decide_at(c, 3000.0 * i, sel=0) for i in range(400))
    assert 300 < ones < 372


# ------------------------------------------------------------------ settling

def test_code_change_seen_only_after_its_settle_time():
    pl = awake_plant()
    pl.set_inputs(0.0, sel=3, level=1, mc=30)           # level 1 above its target
    assert pl.decide(500.0) == 1
    pl.set_inputs(1000.0, mc=60)                        # below it, 50 ns to settle
    assert pl.decide(1049.0) == 1                       # the old code still decides
    assert pl.decide(1051.0) == 0


def test_z_settle_and_sense_settle():
    pl = awake_plant()
    pl.set_inputs(0.0, sel=1, z=0)
    assert pl.decide(500.0) == 0
    pl.set_inputs(1000.0, z=31)                         # z settles in 40 ns
    assert pl.decide(1039.0) == 0
    assert pl.decide(1041.0) == 1
    pl.set_inputs(2000.0, swap=1)                       # swap settles in 30 ns
    assert pl.decide(2029.0) == 1
    assert pl.decide(2031.0) == 0


@pytest.mark.parametrize("sense_ns,level_ns", [(30.0, 50.0), (80.0, 80.0)])
def test_level_change_settles_at_the_longer_of_code_and_sense(sense_ns, level_ns):
    # code settles in 50 ns; the level takes the longer of that and the sense settle
    data = linear_params()
    data["sense_settle_ns"] = sense_ns
    pl = awake_plant(data)
    pl.set_inputs(0.0, sel=4, level=2, lc=0)            # pad 1.6 above tap 1.501
    assert pl.decide(500.0) == 1
    pl.set_inputs(1000.0, level=1)                      # pad 1.3 (level 1 at lc 0) below
    assert pl.decide(1000.0 + level_ns - 1.0) == 1
    assert pl.decide(1000.0 + level_ns + 1.0) == 0
    assert pl.settle_ns("level") == level_ns
    assert pl.settle_ns("mc") == 50.0 and pl.settle_ns("sel") == sense_ns


def test_analog_side_off_until_bias_settles_then_wake_settle():
    p = plant.params_from_dict(linear_params())
    pl = plant.Plant(p, offset_v=-0.001)                # a = b decides 0 through the offset
    pl.set_inputs(0.0, sel=1, z=31)                     # rep far above ext, but asleep
    assert pl.decide(100.0) == 0
    pl.set_inputs(200.0, sleep=0)                       # first wake: bias settles in 1000 ns
    assert pl.decide(1199.0) == 0
    assert pl.decide(1201.0) == 1
    pl.set_inputs(2000.0, sleep=1)
    assert pl.decide(2001.0) == 0
    pl.set_inputs(3000.0, sleep=0)                      # later wake: 100 ns
    assert pl.decide(3099.0) == 0
    assert pl.decide(3101.0) == 1


# ------------------------------------------------------------------ LSB scale

def test_lsb_scale_keeps_code_0_and_scales_the_drop():
    p = plant.params_from_dict(linear_params())
    for pad in plant.PADS:
        lc_curve = (p.pad_p_lc_v if pad == "p" else p.pad_n_lc_v)[0]
        assert plant.pad_v(p, 0, 32, 0, 16, 0.5, pad) == pytest.approx(lc_curve[0])
        assert plant.pad_v(p, 0, 32, 40, 16, 1.0, pad) == pytest.approx(lc_curve[40])
    # half the drop from code 0 on both pads: pad_p 1.248 - 0.5 x 0.0015 x 60, pad_n 1.516 -
    # 0.5 x 0.0005 x 60
    assert plant.pad_v(p, 0, 32, 60, 16, 0.5) == pytest.approx(1.248 - 0.5 * 0.0015 * 60)
    assert plant.pad_v(p, 0, 32, 60, 16, 0.5, "n") == pytest.approx(1.516 - 0.5 * 0.0005 * 60)


def test_lsb_scale_puts_lc_out_of_reach():
    # half the LSB current: the lc deviation is 0.032 - 0.0005 lc at level 0 and -0.016 +
    # 0.0005 lc at level 1 (V, the pads' differential). m1: diff1 at lc 32 is -0.116 - 0.002
    # (mc - 32) > -0.1055 for mc <= 26. Level 0 at lc 63, mc tracked to 26 + 15 = 41: -0.3 -
    # 0.018 + 0.032 - 0.0315 = -0.3175, still above the target -0.3205, so at every code the
    # trim searches: lc ends at the top of the search, the ceiling (63, the DAC's full scale; at
    # a ceiling of 52, mc 36: -0.302)
    p = plant.params_from_dict(linear_params())
    assert plant.LEVEL_CODE_MAX == 63
    assert plant.ideal_codes(p, lsb_scale=0.5).lc == plant.LEVEL_CODE_MAX
    assert plant.ideal_codes(p, lsb_scale=0.5, code_max=52).lc == 52
    assert plant.ideal_codes(p, lsb_scale=1.0).lc == 40


# ------------------------------------------------------------------ the ceiling

def test_ideal_codes_stop_at_the_ceiling():
    # crossings by hand at m1 34, lc 40, mc 38 (linear_params). A ceiling of 39 stops lc at 39
    # (diff0 -0.317 there with mc 37, above its target), mc at lc 39: 38; 37: lc 37, mc 37 (its
    # crossing at lc 37); 33: m1 33, lc 33, mc 33 (its crossing at 35)
    p = plant.params_from_dict(linear_params())
    assert plant.ideal_codes(p, code_max=39) == plant.IdealCodes(z=13, mc=38, lc=39)
    assert plant.ideal_codes(p, code_max=37) == plant.IdealCodes(z=13, mc=37, lc=37)
    assert plant.ideal_codes(p, code_max=33) == plant.IdealCodes(z=13, mc=33, lc=33)
    assert plant.ideal_codes(p, code_max=63) == plant.IdealCodes(z=13, mc=38, lc=40)
    for bad in (0, 64, -1):
        with pytest.raises(plant.PlantError):
            plant.ideal_codes(p, code_max=bad)


def rtl_ceiling(name):
    """The default of parameter LEVEL_CODE_MAX in rtl/<name>.sv (exactly one)."""
    text = (Path(__file__).resolve().parents[1] / "rtl" / f"{name}.sv").read_text()
    found = re.findall(r"parameter \[5:0\] LEVEL_CODE_MAX = 6'd(\d+)", text)
    assert len(found) == 1, f"{name}: LEVEL_CODE_MAX defaults {found}"
    return int(found[0])


def test_rtl_ceiling_is_the_plants():
    assert rtl_ceiling("tl_ltrim") == plant.LEVEL_CODE_MAX
    assert rtl_ceiling("tl_top") == plant.LEVEL_CODE_MAX
    assert 15 <= plant.LEVEL_CODE_MAX < plant.DAC_CODES     # tl_ltrim's window needs 15


# ------------------------------------------------------------------ refusals

def test_level_comparison_needs_a_static_level_and_tap_0():
    pl = awake_plant()
    pl.set_inputs(0.0, sel=3, level=None)
    with pytest.raises(plant.PlantError, match="static level"):
        pl.decide(1000.0)
    pl = awake_plant()
    pl.set_inputs(0.0, sel=3, level=1, tc=5)
    with pytest.raises(plant.PlantError, match="tap code"):
        pl.decide(1000.0)


def test_unknown_select_and_unknown_input_fail():
    pl = awake_plant()
    pl.set_inputs(0.0, sel=6)
    with pytest.raises(plant.PlantError, match="sel = 6"):
        pl.decide(1000.0)
    with pytest.raises(plant.PlantError, match="unknown plant input"):
        pl.set_inputs(0.0, zz=1)


# ------------------------------------------------------------------ the reader

def write(tmp_path, data, text=None):
    path = tmp_path / "params.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_reads_a_good_file_and_the_characterised_ones(tmp_path):
    p = plant.load_params(write(tmp_path, linear_params()))
    assert p.ladder_v == tuple(LADDER_V)
    assert p.pad_n_ref_v == (1.5, 1.4, 1.3, 1.2)
    assert p.note == "hand-made linear test set"
    for corner in ("tt", "ss", "ff", "ss_cold"):
        q = plant.load_params(f"tests/cases/plant_{corner}.json")
        # generated by the characterisation: benches/characterise.py (tl/characterise.py before
        # it moved to the benches)
        assert ("generated by benches/characterise.py" in q.note
                or "generated by tl/characterise.py" in q.note) and f"corner {corner}," in q.note


@pytest.mark.parametrize("change,message", [
    (lambda d: d.pop("ext_v"), "missing key"),
    (lambda d: d.pop("pad_p_z_v"), "missing key"),
    (lambda d: d.pop("pad_n_ref_v"), "missing key.*pad_n_ref_v"),
    (lambda d: d.pop("pad_n_mc_v"), "missing key.*pad_n_mc_v"),
    (lambda d: d.pop("pad_n_lc_v"), "missing key.*pad_n_lc_v"),
    (lambda d: d.pop("pad_n_z_v"), "missing key.*pad_n_z_v"),
    (lambda d: d["pad_n_mc_v"][3].pop(), "pad_n_mc_v\\[3\\]: expected 64 entries, got 63"),
    (lambda d: d["pad_n_z_v"].pop(), "pad_n_z_v: expected 4 entries"),
    (lambda d: d["pad_n_lc_v"][0].__setitem__(7, math.inf), "not a finite number"),
    (lambda d: d["pad_n_ref_v"].__setitem__(2, "1.3"), "not a number"),
    (lambda d: d.update(extra_v=1.0), "unknown key"),
    (lambda d: d["rep_v"].pop(), "expected 32 entries, got 31"),
    (lambda d: d["pad_p_mc_v"][2].append(1.0), "expected 64 entries, got 65"),
    (lambda d: d["ladder_v"].append(1.0), "expected 4 entries"),
    (lambda d: d.update(ext_v="1.1"), "not a number"),
    (lambda d: d.update(ext_v=True), "not a number"),
    (lambda d: d.update(ext_v=None), "not a number"),
    (lambda d: d["pad_p_lc_v"][1].__setitem__(5, "x"), "not a number"),
    (lambda d: d.update(ext_v=math.nan), "not a finite number"),
    (lambda d: d.update(rep_v=1.0), "expected a list"),
    (lambda d: d.update(code_settle_ns=-1.0), "must not be negative"),
    (lambda d: d.update(note=3), "note must be a string"),
])
def test_garbled_file_fails_with_a_message(tmp_path, change, message):
    data = copy.deepcopy(linear_params())
    change(data)
    with pytest.raises(plant.PlantError, match=message):
        plant.load_params(write(tmp_path, data))


def test_not_json_missing_file_and_not_an_object(tmp_path):
    with pytest.raises(plant.PlantError, match="not valid JSON"):
        plant.load_params(write(tmp_path, None, text='{"ladder_v": [1, 2,'))
    with pytest.raises(plant.PlantError, match="cannot read"):
        plant.load_params(tmp_path / "absent.json")
    with pytest.raises(plant.PlantError, match="top level"):
        plant.load_params(write(tmp_path, [1, 2]))


# ------------------------------------------------------------------ comparator faults, dec

@pytest.mark.parametrize("fault,want", [("stuck0", 0), ("stuck1", 1)])
def test_stuck_comparator_ignores_its_inputs(fault, want):
    pl = awake_plant(fault=fault)
    # z 13 (rep below ext: out_p 0 when healthy) and z 14 (above: 1), both swaps
    for z in (13, 14):
        for swap in (0, 1):
            assert decide_at(pl, 0.0 + 3000 * (2 * z + swap), sel=1, z=z, swap=swap) == want
    assert pl.decision_ns() == 2.0
    healthy = awake_plant()
    assert decide_at(healthy, 0.0, sel=1, z=13) == 0 and decide_at(healthy, 3000.0, sel=1, z=14) == 1


def test_decided_rises_after_the_decision_time_and_never_without_a_decision():
    pl = awake_plant()
    assert pl.decided(101.9, clk_rise_ns=100.0) == 0        # 2.0 ns decision time
    assert pl.decided(102.0, clk_rise_ns=100.0) == 1
    assert pl.decided(150.0, clk_rise_ns=None) == 0         # clock low: in reset
    dead = awake_plant(fault="no_decision")
    assert dead.decision_ns() is None
    assert dead.decided(1e6, clk_rise_ns=100.0) == 0
    assert decide_at(dead, 0.0, sel=1, z=14) is None        # out_p keeps its last value


def test_unknown_fault_is_refused():
    with pytest.raises(plant.PlantError):
        awake_plant(fault="stuck2")
