"""The project's model of the drawn pad coil (the kit's inductor2 PCell): closed-form L, R(f) and
capacitances from the drawn geometry, and the generator of the netlists that carry them.

Magic cannot extract the kit's inductors, and the kit has no simulation model of them, so the
block tx_coil's `extracted` netlist is this model, written by this script (Makefile: `make
coil-model`), and the parametrised `inductor2` subcircuit (ports LA LB SUB, the PCell's
parameters) that the schematic's instances need is written beside it from the same equations.

Geometry (layout/coil_geometry.py; the PCell of the kit, inductors_code.py): an octagonal spiral
of nr_r turns on TopMetal2, width w, space s, inner diameter d across the flats; the ports LA, LB
sit side by side at the outer turn, each on a TopMetal1 lead (for nr_r >= 2) of length
30 um + nr_r w + (nr_r - 1) s, the turns joined across the crossings by TopMetal1 under-passes.
    d_out = d + 2 nr_r w + 2 (nr_r - 1) s
    turn k (k = 0 inside) has its centre line on an octagon of D_k = d + w + 2 k (w + s) across
    the flats, of perimeter 8 tan(pi/8) D_k; the winding's length l = sum of the perimeters.

Stack (the kit's interconnect technology description of the typical stack, ITF: the layer
thicknesses and sheet resistances; the same ones that give Magic's TopMetal2 area capacitance of
3.233 aF/um2): TopMetal2 3.0 um thick, 0.011 ohm/sq, its bottom 11.23 um over the substrate,
2.8 um of oxide (er 4.1) over TopMetal1 (2.0 um, 0.018 ohm/sq); TopVia2 1.1 ohm each.

Equations (the published closed forms, by title and section):
  L      S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee, "Simple Accurate Expressions
         for Planar Spiral Inductances", IEEE J. Solid-State Circuits, 1999, the expression based
         on the current-sheet approximation, with its coefficients for the octagon:
           L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2),
           d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in),
           c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19.
  R(f)   C. P. Yue, S. S. Wong, "Physical Modeling of Spiral Inductors on Silicon", IEEE Trans.
         Electron Devices, 2000, the section on the physical model, the series resistance with
         the skin effect: R(f) = rho_m l / (w delta (1 - exp(-t / delta))), delta =
         sqrt(rho_m / (pi f mu0)); at dc R0 = Rsq l / w (plus the leads, under-passes and vias).
         In the netlist R(f) is a ladder: R0 in series with R1 || L1, R1 = 2 (R(f_ref) - R0),
         L1 = R1 / (2 pi f_ref), so that the ladder gives R(f_ref) exactly at f_ref = 5.12 GHz
         (the return loss's frequency) and rises towards R0 + R1 above it; the series inductor
         is L - L1 / 2, so that the coil's inductance at f_ref is L (the ladder's L1 falls from
         L1 at dc to L1 / 2 at f_ref: the model reads L + L1 / 2 at dc).
  Cs     the same paper: the overlap of the under-pass with the turns, Cs = n w^2 eps_ox / t_ox
         (t_ox between TopMetal1 and TopMetal2), across the coil.
  Cgnd   T. Sakurai, K. Tamaru, "Simple Formulas for Two- and Three-Dimensional Capacitances",
         IEEE Trans. Electron Devices, 1983, the line over a ground plane:
           C / (eps l) = 1.15 (w / H) + 2.80 (t / H)^0.222,
         the whole winding's length l over the substrate at H, taken as a ground plane (no
         substrate resistance in series: that only raises the self-resonance, so this is the
         model's low side of it); split half to each port, as Yue and Wong's model does.
  Ctt    the same paper, the coupling of two neighbouring lines:
           C21 / (eps l) = (0.03 (w / H) + 0.83 (t / H) - 0.07 (t / H)^0.222) (s / H)^-1.34,
         over the inner turn's length for each pair of neighbouring turns. Across the ports it
         counts by its stored energy (A. Zolfaghari, A. Chan, B. Razavi, "Stacked Inductors and
         Transformers in CMOS Technology", IEEE J. Solid-State Circuits, 2001, the section on the
         equivalent capacitance from the electric energy): with the voltage falling evenly along
         the winding, neighbouring turns differ by V / nr_r, so Ctt_eq = sum(C21 l) / nr_r^2.

Corners and temperature: the resistances carry the kit's aluminium TC1 (3.53e-3 /K about 27 C,
as its Rparasitic; that subcircuit's res_rpara is 1.0 at every corner of the kit), the
capacitances the corner's cap_cpara (0.9 .. 1.1, as the kit's cparasitic), written as plain
elements; the inductors are ideal (no kit element holds one).
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coil_geometry as geo  # noqa: E402

MU0 = 4e-7 * math.pi          # H/m
EPS0 = 8.8541878128e-12       # F/m
UM = 1e-6

# The typical stack (the kit's ITF description; see the module's docstring)
TM2_T_UM = 3.0
TM2_RSQ = 0.011
TM2_H_UM = 11.23              # TopMetal2's bottom over the substrate
TM1_RSQ = 0.018
TM1_TM2_OX_UM = 2.8           # TopMetal1's top to TopMetal2's bottom
EPS_R = 4.1
TV2_OHM = 1.1                 # one TopVia2
LEAD_BASE_UM = 30.0           # the PCell's leads: 30 um below the outer turn, plus the turns' height
F_REF_HZ = 5.12e9             # the ladder's fit frequency (the return loss's)
AL_TC1 = 3.53e-3              # aluminium's TC1 in the kit's Rparasitic (1/K, about 27 C)
CAP_WCS = 1.1                 # the kit's cap_cpara at its wcs corners (0.9 at bcs, 1.0 typical)
OCT = 8 * math.tan(math.pi / 8)   # octagon perimeter / across-flats width

# Current-sheet coefficients for the octagon (Mohan et al.)
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19


@dataclass(frozen=True)
class Geometry:
    w_um: float
    s_um: float
    d_um: float
    turns: int

    @property
    def d_out_um(self) -> float:
        return self.d_um + 2 * self.turns * self.w_um + 2 * (self.turns - 1) * self.s_um

    def turn_diameters_um(self) -> list[float]:
        """Centre-line across-flats diameter of each turn, inside out."""
        return [self.d_um + self.w_um + 2 * k * (self.w_um + self.s_um) for k in range(self.turns)]

    @property
    def length_um(self) -> float:
        return OCT * sum(self.turn_diameters_um())


DRAWN = Geometry(geo.W_UM, geo.S_UM, geo.D_UM, geo.TURNS)


def inductance_h(g: Geometry) -> float:
    """Mohan et al.'s current-sheet expression (octagon)."""
    d_in, d_out = g.d_um * UM, g.d_out_um * UM
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * g.turns ** 2 * d_avg * C1 / 2 * (math.log(C2 / rho) + C3 * rho + C4 * rho ** 2)


def via_count(g: Geometry) -> int:
    """TopVia2 squares at each end of an under-pass (the PCell: nr_vias x nr_vias)."""
    n = math.floor((g.w_um + 0.06) / 1.96)
    return max(1, n) ** 2


def r_dc_parts_ohm(g: Geometry) -> dict:
    """The dc resistance's parts: the TopMetal2 winding, the two TopMetal1 leads, the
    under-passes (a crossing is about 2 (w + s) of TopMetal1 at 45 degrees) and their vias."""
    winding = TM2_RSQ * g.length_um / g.w_um
    lead_um = LEAD_BASE_UM + g.turns * g.w_um + (g.turns - 1) * g.s_um
    leads = 2 * TM1_RSQ * lead_um / g.w_um if g.turns >= 2 else 0.0
    crossings = g.turns - 1
    under = crossings * TM1_RSQ * 2 * math.sqrt(2) * (g.w_um + g.s_um) / g.w_um
    # vias: two arrays per crossing, one at each lead's end
    vias = (2 * crossings + (2 if g.turns >= 2 else 0)) * TV2_OHM / via_count(g)
    return {"winding": winding, "leads": leads, "under": under, "vias": vias}


def r_dc_ohm(g: Geometry) -> float:
    return sum(r_dc_parts_ohm(g).values())


def skin_depth_m(f_hz: float) -> float:
    rho_m = TM2_RSQ * TM2_T_UM * UM
    return math.sqrt(rho_m / (math.pi * f_hz * MU0))


def r_ac_ohm(g: Geometry, f_hz: float) -> float:
    """Yue and Wong's skin-effect resistance of the winding, plus the dc rest."""
    t = TM2_T_UM * UM
    dl = skin_depth_m(f_hz)
    rho_m = TM2_RSQ * t
    winding = rho_m * g.length_um * UM / (g.w_um * UM * dl * (1 - math.exp(-t / dl)))
    parts = r_dc_parts_ohm(g)
    return winding + parts["leads"] + parts["under"] + parts["vias"]


def eps() -> float:
    return EPS0 * EPS_R


def c_ground_f(g: Geometry) -> float:
    """Sakurai and Tamaru's line over a plane, the whole winding."""
    wh, th = g.w_um / TM2_H_UM, TM2_T_UM / TM2_H_UM
    return eps() * (1.15 * wh + 2.80 * th ** 0.222) * g.length_um * UM


def c_neighbour_per_m(g: Geometry) -> float:
    wh, th, sh = g.w_um / TM2_H_UM, TM2_T_UM / TM2_H_UM, g.s_um / TM2_H_UM
    return eps() * (0.03 * wh + 0.83 * th - 0.07 * th ** 0.222) * sh ** -1.34


def c_turns_f(g: Geometry) -> float:
    """Sakurai and Tamaru's neighbour coupling over the inner turn of each pair of turns."""
    dk = g.turn_diameters_um()
    return sum(c_neighbour_per_m(g) * OCT * dk[k] * UM for k in range(g.turns - 1))


def c_turns_eq_f(g: Geometry) -> float:
    """The turns' coupling across the ports, by its energy (neighbours at V / nr_r)."""
    return c_turns_f(g) / g.turns ** 2


def c_underpass_f(g: Geometry) -> float:
    """Yue and Wong's Cs = n w^2 eps / t_ox (n = turns)."""
    return g.turns * (g.w_um * UM) ** 2 * eps() / (TM1_TM2_OX_UM * UM)


@dataclass(frozen=True)
class Model:
    """The lumped elements of one coil (SI units)."""
    l_h: float          # the expression's inductance
    l_series_h: float   # the series inductor: l_h - l1_h / 2
    r0_ohm: float
    r1_ohm: float
    l1_h: float
    c_port_f: float     # to the substrate at each port: Cgnd / 2
    c_across_f: float   # Cs + Ctt_eq


def model(g: Geometry) -> Model:
    r0 = r_dc_ohm(g)
    r1 = 2 * (r_ac_ohm(g, F_REF_HZ) - r0)
    l1 = r1 / (2 * math.pi * F_REF_HZ)
    lh = inductance_h(g)
    return Model(l_h=lh, l_series_h=lh - l1 / 2, r0_ohm=r0, r1_ohm=r1, l1_h=l1,
                 c_port_f=c_ground_f(g) / 2, c_across_f=c_underpass_f(g) + c_turns_eq_f(g))


def srf_estimate_hz(m: Model) -> float:
    """1 / (2 pi sqrt(L C)) with one port grounded: the other port's Cgnd / 2 and the across
    capacitance (a first figure; the bench measures the netlist)."""
    return 1 / (2 * math.pi * math.sqrt(m.l_h * (m.c_port_f + m.c_across_f) * CAP_WCS))


def g_fmt(x: float) -> str:
    return f"{x:.6g}"


def summary_lines(g: Geometry, m: Model) -> list[str]:
    p = r_dc_parts_ohm(g)
    return [f"* geometry: w {g.w_um:g} um, s {g.s_um:g} um, d {g.d_um:g} um, nr_r {g.turns}: d_out "
            f"{g.d_out_um:.1f} um, winding {g.length_um:.1f} um",
            f"* L {m.l_h * 1e9:.4f} nH (current sheet); R0 {m.r0_ohm:.4f} ohm (winding {p['winding']:.4f}, "
            f"leads {p['leads']:.4f}, under-passes {p['under']:.4f}, vias {p['vias']:.4f})",
            f"* R(5.12 GHz) {r_ac_ohm(g, F_REF_HZ):.4f} ohm, R(10.24 GHz) {r_ac_ohm(g, 2 * F_REF_HZ):.4f} ohm "
            f"(skin); ladder R1 {m.r1_ohm:.4f} ohm, L1 {m.l1_h * 1e12:.2f} pH, series L {m.l_series_h * 1e9:.4f} nH",
            f"* Cgnd {c_ground_f(g) * 1e15:.3f} fF (half at each port), Ctt {c_turns_f(g) * 1e15:.3f} fF "
            f"(across: {c_turns_eq_f(g) * 1e15:.3f} fF), Cs {c_underpass_f(g) * 1e15:.3f} fF",
            f"* capacitors written at {CAP_WCS:g} x these (the kit's wcs factor, every corner); estimate"
            f" 1/(2 pi sqrt(L {CAP_WCS:g} (Cgnd/2 + Cs + Ctt_eq))) = {srf_estimate_hz(m) / 1e9:.2f} GHz"]


def extracted_text(g: Geometry = DRAWN) -> str:
    """The block's extracted netlist: tx_coil with each coil as the kit's inductor2 at the drawn
    geometry, whose simulation subcircuit (inductor2_text, through the configurations' [spice]
    include) carries the series branch, and the winding's capacitances as capacitors here (the
    coil's wiring capacitance, as an extraction gives it). signoff accepts in an extracted
    netlist only kit devices, resistors and capacitors with numbers, so the model's inductors
    cannot stand in it as elements; the series elements at this geometry are listed here."""
    m = model(g)
    inst = (f"inductor2 w={g.w_um:g}u s={g.s_um:g}u d={g.d_um:g}u nr_r={g.turns}")
    head = ["* GENERATED by layout/coil_model.py (make coil-model): do not edit. The extracted netlist of",
            "* tx_coil (layout/tx_coil.py: two of the kit's inductor2 PCells), the project's model of the",
            "* drawn coils (Magic cannot extract the kit's inductors): each coil the kit's inductor2 at the",
            "* geometry of layout/coil_geometry.py, which the layout script draws and checks; its",
            "* simulation subcircuit is models/inductor2.spice (the closed forms of layout/coil_model.py's",
            "* docstring) with the series branch LA --R0--+--(R1 || L1)--+--Ls-- LB; here, the winding's",
            "* capacitances: Cgnd/2 from each side to sub, Cs + Ctt_eq across. At this geometry:"] + summary_lines(g, m) + [
            f"* elements: R0 {m.r0_ohm:.6g} ohm, R1 {m.r1_ohm:.6g} ohm, L1 {m.l1_h:.6g} H, Ls {m.l_series_h:.6g} H,"
            f" Cgnd/2 {m.c_port_f * CAP_WCS:.6g} F, across {m.c_across_f * CAP_WCS:.6g} F (capacitors at {CAP_WCS:g} x)"]
    body = [".subckt tx_coil drv_p pad_p drv_n pad_n sub"]
    for tag in ("p", "n"):
        a, b = f"drv_{tag}", f"pad_{tag}"
        body += [f"xl{tag} {a} {b} sub {inst}",
                 f"ca{tag} {a} sub {g_fmt(m.c_port_f * CAP_WCS)}",
                 f"cb{tag} {b} sub {g_fmt(m.c_port_f * CAP_WCS)}",
                 f"cx{tag} {a} {b} {g_fmt(m.c_across_f * CAP_WCS)}"]
    body += [".ends tx_coil"]
    return "\n".join(head + body) + "\n"


def inductor2_text() -> str:
    """The parametrised inductor2 subcircuit (ports LA LB SUB; w, s, d, nr_r in metres and turns,
    as the PCell's instance gives them): the series branch, by the same equations as .param
    expressions. The winding's capacitances are not in it: they are the block's extracted
    wiring (extracted_text), as a drawn block's capacitance is its extraction's; SUB is unused
    here (the capacitors to it are in the extracted netlist)."""
    e = f"{eps():.9g}"
    oct_ = f"{OCT:.9g}"
    lines = [
        "* GENERATED by layout/coil_model.py (make coil-model): do not edit. The simulation subcircuit",
        "* of the kit's inductor2 (the kit has none): ports LA LB SUB, parameters w, s, d (metres) and",
        "* nr_r; the series branch LA --R0--+--(R1 || L1)--+--Ls-- LB by the closed forms of",
        "* layout/coil_model.py (whose docstring cites them). The winding's capacitances are in the",
        "* block's extracted netlist, models/tx_coil_model.spice (the coil's wiring); SUB is unused here.",
        f".subckt inductor2 LA LB SUB w={geo.W_UM:g}u s={geo.S_UM:g}u d={geo.D_UM:g}u nr_r={geo.TURNS}",
    ]
    params = [
        ("n", "nr_r"),
        ("dout", "d + 2*n*w + 2*(n-1)*s"),
        ("davg", "(dout + d)/2"),
        ("rho", "(dout - d)/(dout + d)"),
        ("lcs", f"{MU0:.9g}*n*n*davg*{C1}/2*(ln({C2}/rho) + {C3}*rho + {C4}*rho*rho)"),
        ("wlen", f"{oct_}*(n*(d + w) + n*(n-1)*(w + s))"),
        ("nv", "max(1, floor((w*1e6 + 0.06)/1.96))"),
        ("lead", f"{LEAD_BASE_UM}e-6 + n*w + (n-1)*s"),
        ("rdc", f"{TM2_RSQ}*wlen/w + ((n >= 2) ? 2*{TM1_RSQ}*lead/w : 0)"
                f" + (n-1)*{TM1_RSQ}*2*sqrt(2)*(w + s)/w + (2*(n-1) + ((n >= 2) ? 2 : 0))*{TV2_OHM}/(nv*nv)"),
        ("tm", f"{TM2_T_UM}e-6"),
        ("rhom", f"{TM2_RSQ}*tm"),
        ("dl", f"sqrt(rhom/({math.pi:.9g}*{F_REF_HZ:g}*{MU0:.9g}))"),
        ("rref", f"rhom*wlen/(w*dl*(1 - exp(-tm/dl))) + rdc - {TM2_RSQ}*wlen/w"),
        ("r1", "2*(rref - rdc)"),
        ("l1", f"r1/(2*{math.pi:.9g}*{F_REF_HZ:g})"),
    ]
    lines += [".param " + k + "={" + v.replace(" ", "") + "}" for k, v in params]
    lines += [
        "r0 LA n1 {rdc} tc1=" + f"{AL_TC1:g}",
        "r1 n1 n2 {r1} tc1=" + f"{AL_TC1:g}",
        "lsk n1 n2 {l1}",
        "ls n2 LB {lcs - l1/2}",
        ".ends inductor2",
    ]
    return "\n".join(lines) + "\n"


OUT_EXTRACTED = ROOT / "models" / "tx_coil_model.spice"
OUT_INDUCTOR2 = ROOT / "models" / "inductor2.spice"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write the coil's model netlists")
    ap.add_argument("--check", action="store_true", help="compare with the committed files, write nothing")
    ap.add_argument("--print", action="store_true", help="print the model's figures")
    args = ap.parse_args(argv)
    want = {OUT_EXTRACTED: extracted_text(), OUT_INDUCTOR2: inductor2_text()}
    if args.print:
        print("\n".join(summary_lines(DRAWN, model(DRAWN))))
        return 0
    if args.check:
        stale = [p for p, t in want.items() if not p.is_file() or p.read_text() != t]
        for p in stale:
            print(f"coil_model: {p} is not what the generator writes", file=sys.stderr)
        return 1 if stale else 0
    for p, t in want.items():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(t)
        print(f"coil_model: wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
