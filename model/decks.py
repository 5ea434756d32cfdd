# ============================================================================
# decks.py : block decks of the model bench, written per corner
# ============================================================================
"""Plain ngspice decks that the model bench runs at one corner.

Each deck includes the corner's header and the cells' netlist (extracted core
included), holds the choppers at phase 1 where it needs a time-invariant
channel, and prints its values as `name = number` for model/bench.py.
"""
import re
from pathlib import Path

import tsia_model as tm

# ---- Channel leaves, choppers held at phase 1 --------------------------------------
# As in benches/loop.sp: both input sets, the short and the demodulators on
# phase 1, trim DAC on its own code sources.
HELD_LEAVES = """\
vhi    hi 0 {vdd}
vlo    lo 0 0
xcore  inp inn hi lo lo hi lo hi hi lo lo hi yp yn xp xn ntail_p ntail_n
+      n1p n1n vdd 0 core
xconv  n1p n1n xp xn ntail_p ntail_n zp zn zcm cmi trkp trkn trkp trkn
+      ibcv vdd 0 conveyor
xdem   zp zn outp outn hi lo lo hi hi lo lo hi vdd 0 demod
xbias  ibcv ibdac ctat ctat vdd 0 bias
xdac   t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd 0 trimdac
* mid-code, half element off
vt5    t5 0 {vdd}
vt4    t4 0 0
vt3    t3 0 0
vt2    t2 0 0
vt1    t1 0 0
vt0    t0 0 0
vth    th 0 0
"""


def header(path_header, path_netlist, title):
    return (f"* {title}\n.include {path_header}\n.include {path_netlist}\n"
            "vvdd   vdd  0 {vdd}\nvvddd  vddd 0 {vddd}\n")


def sensor_values(temp_c):
    """Sensor CM and dVbe at the corner's temperature, and the X current it drives."""
    vcm = tm.sensor_cm(temp_c)
    vs = tm.sensor_dvbe(temp_c)
    return vcm, vs


# ---- Gain network as built: Ri and both Ro halves ------------------------------------------
# The conveyor alone with its bias line on vdd and both n1 on vss, so every
# transistor is off and what a forced current sees at X and Z is the network
# between them. Ri: +-i into xp, xn held at the sensor's CM. Ro: +-i into zp
# and out of zn, zcm held at vdd/2 as the CMFB holds it. i is the X current
# that dVbe drives through 2.5 kohm, so each half drops what it does in the
# channel. The two signs cancel the junctions' leakage. With every device
# off the inner nodes have no DC path, and at -40 C the operating point fell
# back to a transient one: 1 Tohm from each node to ground gives them one
# and takes a few pA from a measured node, against tens of uA forced.
R_NODES = "xp zp zn".split()


def r_deck(path_header, path_netlist, temp_c, vdd, r_i_guess=2500.0):
    vcm, vs = sensor_values(temp_c)
    i_test = vs / r_i_guess
    lines = [header(path_header, path_netlist, "model_r : Ri and the Ro halves as built"),
             f".param vcm={vcm:.9g} vz={vdd / 2:.9g}",
             "xconv  lo lo xp xn ntail_p ntail_n zp zn zcm zcm tgp tgn tgp tgn",
             "+      vdd vdd 0 conveyor",
             "vlo    lo   0 0",
             "vtlp   ntail_p 0 0", "vtln   ntail_n 0 0",
             "vxn    xn   0 dc {vcm}", "iri    0    xp dc 0",
             "vzc    zcm  0 dc {vz}", "irp    0    zp dc 0", "irn    zn   0 dc 0",
             ".option rshunt=1e12",
             ".control"]
    for name, sign in (("rh", 1), ("rl", -1)):
        lines += [f"alter iri dc={sign * i_test:.9g}", f"alter irp dc={sign * i_test:.9g}",
                  f"alter irn dc={sign * i_test:.9g}", "op"]
        lines += [f"let {name}_{node} = v({node})" for node in R_NODES]
        lines.append("print " + " ".join(f"{name}_{node}" for node in R_NODES))
    lines += [f"echo \"r_i_test = {i_test:.9g}\"", f"echo \"r_vcm = {vcm:.9g}\"",
              f"echo \"r_vz = {vdd / 2:.9g}\"", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- DC: X over Y, Z over X, Rx, Z-copy conductance, trim steps ----------------------------
# Z pair and Ro midpoint held at vdd/2 by sources whose currents are the Z
# copies' own (Ro carries nothing), CMFB sense held at vdd/2. Steps:
#   sp, sn    sensor +dVbe and -dVbe: X over Y, Z current over sensor
#   ip, in    sensor 0, X current drawn by +-iinj (as Ri would): Rx, Z over X
#   c32 c0 c63 ch   codes 32, 0, 63 and 32 with the half element
#   zh, zl    Z pair and midpoint at vdd/2 +- dvz, CMFB sense kept at vdd/2:
#             the copies' own output conductance
DC_VALUES = "xd yd izp izn".split()


def dc_deck(path_header, path_netlist, temp_c, vdd, r_i_guess=2500.0):
    vcm, vs = sensor_values(temp_c)
    iinj = vs / r_i_guess
    vz = vdd / 2
    dvz = 0.25
    lines = [header(path_header, path_netlist, "model_dc : conveyor transfers at the DC point"),
             f".param vcm={vcm:.9g} vs={vs:.9g} vz={vz:.9g}",
             "vsp    sensp 0 dc {vcm}", "vsn    sensn 0 dc {vcm}",
             "rsenp  sensp inp  1k", "rsenn  sensn inn  1k",
             HELD_LEAVES,
             "* Z copies into sources; Ro carries nothing",
             "vzp    zp   0 dc {vz}", "vzn    zn   0 dc {vz}",
             "vzc    zcm  0 dc {vz}", "vcmi   cmi  0 dc {vz}",
             "* X current drawn out of xp and into xn, as Ri would",
             "iip    xp   0 dc 0", "iin    0    xn dc 0",
             ".control"]

    def step(name, alters):
        out = [f"alter {a}" for a in alters] + ["op"]
        out += [f"let {name}_xd = v(xp)-v(xn)", f"let {name}_yd = v(yp)-v(yn)",
                f"let {name}_izp = i(vzp)", f"let {name}_izn = i(vzn)",
                f"print {name}_xd {name}_yd {name}_izp {name}_izn"]
        return out

    hi, lo = f"{vdd:.9g}", "0"
    lines += step("sp", [f"vsp dc={vcm + vs / 2:.9g}", f"vsn dc={vcm - vs / 2:.9g}"])
    lines += step("sn", [f"vsp dc={vcm - vs / 2:.9g}", f"vsn dc={vcm + vs / 2:.9g}"])
    lines += step("ip", [f"vsp dc={vcm:.9g}", f"vsn dc={vcm:.9g}",
                         f"iip dc={iinj:.9g}", f"iin dc={iinj:.9g}"])
    lines += step("in", [f"iip dc={-iinj:.9g}", f"iin dc={-iinj:.9g}"])
    lines += step("c32", ["iip dc=0", "iin dc=0"])
    lines += step("c0", [f"vt5 dc={lo}"])
    lines += step("c63", [f"vt{b} dc={hi}" for b in range(6)])
    lines += step("ch", [f"vt{b} dc={lo}" for b in range(5)] + [f"vth dc={hi}"])
    lines += step("zh", [f"vth dc={lo}"] + [f"{s} dc={vz + dvz:.9g}" for s in ("vzp", "vzn", "vzc")])
    lines += step("zl", [f"{s} dc={vz - dvz:.9g}" for s in ("vzp", "vzn", "vzc")])
    lines += [f"echo \"dc_vs = {vs:.9g}\"", f"echo \"dc_iinj = {iinj:.9g}\"",
              f"echo \"dc_dvz = {dvz:.9g}\"", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- AC and noise: the held channel with the sensor's resistance alone -------------------
# No sensor capacitance and no output load in the AC runs: they sit outside
# the part that an inner edge flips, and would add their own delay to the
# group delay tau = -Im H / (w Re H), read at 1 kHz at both signs of the
# sensor. The noise run has the 2 pF loads back, as benches/noise.sp.
def ac_deck(path_header, path_netlist, temp_c, spectrum_file):
    vcm, vs = sensor_values(temp_c)
    lines = [header(path_header, path_netlist, "model_ac : group delay and held noise spectrum"),
             f".param vcm={vcm:.9g} vs={vs:.9g}",
             "vsp    sensp 0 dc {vcm+vs/2} ac 0.5",
             "vsn    sensn 0 dc {vcm-vs/2} ac 0.5 180",
             "rsenp  sensp inp  1k", "rsenn  sensn inn  1k",
             HELD_LEAVES,
             "* CMFB closed as in the channel; wire loads of tsia.sp",
             "vcmfb  cmi zcm 0",
             "cwxp   xp   0 30f", "cwxn   xn   0 30f", "cwzp   zp   0 30f", "cwzn   zn   0 30f",
             "cloadp outp 0 1f", "cloadn outn 0 1f",
             ".control"]
    for sign, name in ((1, "p"), (-1, "n")):
        lines += [f"alter vsp dc={vcm + sign * vs / 2:.9g}", f"alter vsn dc={vcm - sign * vs / 2:.9g}",
                  "op",
                  f"let {name}_cm = (v(outp)+v(outn))/2",
                  f"let {name}_out = v(outp)-v(outn)",
                  f"print {name}_cm {name}_out",
                  "ac lin 1 1k 1k",
                  "let hz = v(zp)-v(zn)", "let ho = v(outp)-v(outn)",
                  f"let {name}_tauz = -imag(hz)/real(hz)/(2*pi*real(frequency))",
                  f"let {name}_tauo = -imag(ho)/real(ho)/(2*pi*real(frequency))",
                  f"let {name}_gac = real(ho)",
                  f"print {name}_tauz {name}_tauo {name}_gac"]
    lines += ["alter cloadp 2p", "alter cloadn 2p",
              "noise v(outp,outn) vsp dec 20 10 10meg",
              "setplot previous",
              f"wrdata {spectrum_file} onoise_spectrum inoise_spectrum",
              "let npts = length(onoise_spectrum)",
              "print npts",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---- Transient: charge each sensor leg delivers over one outer period -------------------
# Also the mean output over that period (the block run's own offset) and
# the mean of the Y difference brought back by the chopping sign: the input
# side as the pairs see it, switch drops included.
# The channel's leaves with the drivers, sensor at its CM with 1 kohm and
# 1 pF a leg, trim at mid-code, loads of 2 pF. Chopping from an operating
# point: outer edge A (phase 1 to 2) at 1 us, B at 21 us, inner edges every
# 5 us from 1 us, 2 ns edges and 20 ns non-overlap through 200 ohm as in
# benches/phases.inc.
# With input_held the input sets stay on phase 1 and only the demodulators
# chop: the mean output is then what the output side adds alone (model_dem).
# Their gate nets then drive the demodulator without the input sets' load.
def inj_deck(path_header, path_netlist, temp_c, input_held=False):
    vcm, _ = sensor_values(temp_c)
    t_a, t_b = 1e-6, 21e-6
    title = ("model_dem : output side alone, input sets held" if input_held
             else "model_inj : sensor charge over one outer period")
    gates = ("hi lo lo hi lo hi hi lo lo hi" if input_held
             else "so1 so1b so2 so2b sc scb si1 si1b si2 si2b")
    lines = [header(path_header, path_netlist, title),
             "* the default solver: with KLU the transient's operating point failed at slow",
             "* (notes/bench-cpu-budget.md)",
             "vhi    hi 0 {vdd}", "vlo    lo 0 0",
             f".param vcm={vcm:.9g}",
             "vsp    sensp 0 dc {vcm}", "vsn    sensn 0 dc {vcm}",
             "rsenp  sensp inp  1k", "csenp  inp   0    1p",
             "rsenn  sensn inn  1k", "csenn  inn   0    1p",
             "vph1i  ph1i_s 0 pulse({vdd} 0 {1u-12n} 2n 2n {5u+20n} 10u)",
             "vph2i  ph2i_s 0 pulse(0 {vdd} {1u+10n} 2n 2n {5u-24n} 10u)",
             "vph1o  ph1o_s 0 pulse({vdd} 0 {1u-12n} 2n 2n {20u+20n} 40u)",
             "vph2o  ph2o_s 0 pulse(0 {vdd} {1u+10n} 2n 2n {20u-24n} 40u)",
             "rph1i  ph1i_s ph1i 200", "rph2i  ph2i_s ph2i 200",
             "rph1o  ph1o_s ph1o 200", "rph2o  ph2o_s ph2o 200",
             "vcal   cal_h 0 0",
             "xdrv   ph1i ph2i ph1o ph2o cal_h so1 so1b so2 so2b sc scb",
             "+      si1 si1b si2 si2b do1 do1b do2 do2b vdd 0 chopdrv",
             f"xcore  inp inn {gates}",
             "+      yp yn xp xn ntail_p ntail_n n1p n1n vdd 0 core",
             "xconv  n1p n1n xp xn ntail_p ntail_n zp zn zcm zcm trkp trkn trkp trkn",
             "+      ibcv vdd 0 conveyor",
             "xdem   zp zn outp outn si1 si1b si2 si2b do1 do1b do2 do2b vdd 0 demod",
             "xbias  ibcv ibdac ctat ctat vdd 0 bias",
             "xdac   t5 t4 t3 t2 t1 t0 th xp xn ibdac vdd 0 trimdac",
             "vt5    t5 0 {vdd}", "vt4    t4 0 0", "vt3    t3 0 0", "vt2    t2 0 0",
             "vt1    t1 0 0", "vt0    t0 0 0", "vth    th 0 0",
             "* wire loads of tsia.sp on the gate nets and the signal path",
             "cwso1  so1  0 30f", "cwso1b so1b 0 30f", "cwso2  so2  0 30f", "cwso2b so2b 0 30f",
             "cwsc   sc   0 20f", "cwscb  scb  0 20f",
             "cwdo1  do1  0 25f", "cwdo1b do1b 0 25f", "cwdo2  do2  0 25f", "cwdo2b do2b 0 25f",
             "cwsi1  si1  0 40f", "cwsi1b si1b 0 40f", "cwsi2  si2  0 40f", "cwsi2b si2b 0 40f",
             "cwxp   xp   0 30f", "cwxn   xn   0 30f", "cwzp   zp   0 30f", "cwzn   zn   0 30f",
             "cloadp outp 0 2p", "cloadn outn 0 2p",
             ".control",
             "save i(vsp) i(vsn) v(outp) v(outn) v(yp) v(yn) v(ph1i_s) v(ph2i_s) v(ph1o_s) v(ph2o_s) v(vdd)",
             f"tran 20n {t_a + 40e-6 + 0.5e-6:.9g}",
             "let qp_i = -i(vsp)", "let qn_i = -i(vsn)"]
    windows = {"per": (t_a - 0.1e-6, t_a + 40e-6 - 0.1e-6),
               "a": (t_a - 0.1e-6, t_a + 2e-6),
               "b": (t_b - 0.1e-6, t_b + 2e-6)}
    for name, (t0, t1) in windows.items():
        for leg in ("p", "n"):
            lines.append(f"meas tran q{leg}_{name} integ q{leg}_i from={t0:.9g} to={t1:.9g}")
    t0, t1 = windows["per"]
    lines += ["let vod = v(outp)-v(outn)",
              f"meas tran vod_per avg vod from={t0:.9g} to={t1:.9g}",
              "* Y difference times the sign that brings it back to the sensor's frame",
              "let sgn = (v(ph1i_s)-v(ph2i_s))*(v(ph1o_s)-v(ph2o_s))/v(vdd)^2",
              "let pvy = sgn*(v(yp)-v(yn))",
              f"meas tran vy_per avg pvy from={t0:.9g} to={t1:.9g}",
              "print qp_per qn_per qp_a qn_a qp_b qn_b vod_per vy_per",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ---- Transistor gain: benches/gain.sp, its includes inlined -------------------------------
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inline(root, relpath, depth=0):
    """Text of a project file with its `.include $ROOT/...` lines inlined."""
    if depth > 8:
        raise RuntimeError(f"includes nested too deep at {relpath}")
    path = Path(root) / relpath
    out = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        out.append(inline(root, match.group(1), depth + 1) if match else line)
    return "\n".join(out)


def gain_deck(root, path_header, path_netlist):
    body = inline(root, "benches/gain.sp").splitlines()[1:]
    return "\n".join([f"* model_gain : benches/gain.sp on the transistors",
                      f".include {path_header}", f".include {path_netlist}"] + body) + "\n"
