"""The Verilog-A model's parameters from block runs at one corner, its gain against the transistors' and its two-tone."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

import static
import transient
from cosira_meas import mixer, netlist, spice, tones, twotone, waveform

ROOT = Path.cwd()
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))

# the block decks take each drawn block's own folded extraction, since the core's is flat
LEAVES = ROOT / "build/folded"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
LO_EMF = 0.4472
RF_EMF_40DBM = 4.472e-3

# the transconductor's two tones: 40 MHz apart, so 25 ns holds whole cycles of every product
SWEEP_TONES = (880e6, 920e6)
SWEEP_PERIOD = 25e-9
SWEEP_LEVELS = (-40.0, -32.0)

# test current into node x for its loading, on a bin of the sweep that no third-order product
# of the probe and the tones reaches (1 GHz is 3 f2 - 2 f1, and its products fall on the sweep's)
PROBE = 1.04e9
PROBE_PK = 5e-6

# the specification's two tones, 0.5 MHz apart, so the window is 2 us
TWO_TONES = (899.5e6, 900.5e6)
TWO_TONE_LEVELS = (-40.0, -35.0)
TWO_TONE_WINDOW = 2e-6
LO = 1e9

PARAMETERS = ("rin", "gm", "g3", "iq", "gx", "cx", "vx", "width", "rsw", "k2", "rout", "rcross", "rload", "cload", "cm_offset", "clo")

TONE_SOURCES = """
vrf1_p rfs_p mid_p dc 0 sin(0 {emf} {f1} 0 0 0)
vrf2_p mid_p 0 dc 0 sin(0 {emf} {f2} 0 0 0)
vrf1_n rfs_n mid_n dc 0 sin(0 {emf} {f1} 0 0 180)
vrf2_n mid_n 0 dc 0 sin(0 {emf} {f2} 0 0 180)
rrf_p rfs_p rf_p 50
rrf_n rfs_n rf_n 50
"""

# transconductor with quad, loads and the rest of the core attached, lo held in state a
SWEEP = TONE_SOURCES + """
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
xdut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira
"""

# products 70 to 90 dB under the tones need a tighter tolerance than the benches' own
SWEEP_CONTROL = """
.option reltol=1e-6
.control
save {saves}
tran 5p {stop} 0 5p
{lets}set wr_singlescale
set wr_vecnames
wrdata {name}.dat {columns}
.endc
.end
"""

# the loads and cmfb, each if node sinking the quad current, for their impedance at 100 MHz
LOAD = """cosira if load block
.include {header}
.include {leaves}/cosira_load.spice
.include {leaves}/cosira_cmfb.spice
.include {leaves}/cosira_bias.spice

vdd vdd 0 {{vdd}}
iref vdd iref 50u
vref vcm_ref 0 {{vdd/2}}

isink_p if_p 0 {iq}
isink_n if_n 0 {iq}
iac if_n if_p dc 0 ac 1

xload if_p if_n cm ctrl vdd cosira_load
xcmfb cm vcm_ref ctrl bias_tail vdd 0 cosira_cmfb
xbias iref bias_n bias_p bias_tail vdd 0 cosira_bias
cwif_p if_p 0 {wire_if}
cwif_n if_n 0 {wire_if}
cwcm cm 0 {wire_cm}

.nodeset v(iref)=0.6 v(ctrl)={{vdd-0.65}} v(if_p)={{vdd/2}} v(if_n)={{vdd/2}}

.control
ac lin 1 100e6 100e6
let z_real = real(v(if_p) - v(if_n))
let z_imag = imag(v(if_p) - v(if_n))
echo "load z_real = $&z_real"
echo "load z_imag = $&z_imag"
.endc
.end
"""

# the quad alone in state a, its drains held at the if common mode and each node x sinking the
# quad current, for the capacitance that its sources add to node x and the pair's current
# against node x over the swing of the two-tone
QUAD = """cosira quad source admittance
.include {header}
.include {leaves}/cosira_quad.spice

vdd vdd 0 {{vdd}}
vlo_p lo_p 0 {{vdd}}
vlo_n lo_n 0 0
vif_p if_p 0 {vif}
vif_n if_n 0 {vif}
isink_p x_p 0 {iq}
isink_n x_n 0 {iq}
iac 0 x_p dc 0 ac 1

xquad x_p x_n lo_p lo_n if_p if_n 0 cosira_quad

.control
ac lin 1 {probe} {probe}
let y_real = real(1 / v(x_p))
let y_imag = imag(1 / v(x_p))
echo "quad y_real = $&y_real"
echo "quad y_imag = $&y_imag"
dc isink_p {low} {high} {step}
set wr_singlescale
wrdata quad_dc.dat v(x_p)
.endc
.end
"""

# the quad alone with both gates at the lo crossing, for the drain conductance of its switches there
CROSSING = """cosira quad at the lo crossing
.include {header}
.include {leaves}/cosira_quad.spice

vdd vdd 0 {{vdd}}
vlo_p lo_p 0 {cross}
vlo_n lo_n 0 {cross}
vif_p if_p 0 {vif}
vif_n if_n 0 {vif}
isink_p x_p 0 {iq}
isink_n x_n 0 {iq}

xquad x_p x_n lo_p lo_n if_p if_n 0 cosira_quad

.control
op
let gds_a = {gds_a}
let gds_b = {gds_b}
echo "crossing gds_a = $&gds_a"
echo "crossing gds_b = $&gds_b"
.endc
.end
"""

MODEL_CARD = ".model cosira_model cosira_mixer {values}\n"
MODEL_DUT = "ndut vdd 0 rf_p rf_n lo_in_p lo_in_n if_p if_n vcm_ref iref cosira_model"

# the model's products lie near 87 dB under the tones at -40 dBm; the integration error
# of the lo edges made products 1 dB off that at a reltol of 1e-8, and 10 dB off at 1e-6
MODEL_OPTIONS = ".option reltol=1e-9 abstol=1e-15 vntol=1e-9\n"
LOAD_MODEL = ".control\npre_osdi {path}\n.endc\n"

TWO_TONE = """cosira model two-tone at {level} dBm a tone
.include {header}
{options}{card}
vdd vdd 0 {{vdd}}
iref vdd iref 50u
vref vcm_ref 0 {{vdd/2}}
""" + TONE_SOURCES + """
vlo_p los_p 0 dc 0 sin(0 {lo_emf} 1e9 0 0 0)
vlo_n los_n 0 dc 0 sin(0 {lo_emf} 1e9 0 0 180)
rlo_p los_p lo_in_p 50
rlo_n los_n lo_in_n 50
{dut}
rif if_p if_n 1k
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
save v(if_p) v(if_n)
tran 2p {stop} {save_from} 2p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(if_p) v(if_n)
.endc
.end
"""


def echoed(log, key):
    found = re.findall(rf"(?m)^{re.escape(key)} = (\S+)$", log)
    if len(found) != 1:
        raise RuntimeError(f"the run printed {len(found)} values of '{key}'")
    return float(found[0])


def emf(level_dbm):
    """Source voltage a side for an available power a tone, 50 ohm a side."""
    return RF_EMF_40DBM * 10 ** ((level_dbm + 40) / 20)


def probe(device, model, part):
    return f"{transient.path(device, model)}[{part}]"


def probed_core(text):
    """The extracted core with the transconductor devices moved off x_p and x_n onto an ammeter
    each, and a small test current into x_p at PROBE, written to the run folder; returns its path.
    The wiring of node x stays on x, so the ammeters read the devices' own current."""
    for half in ("p", "n"):
        devices = [device for model, source in ((NMOS, f"sn_{half}"), (PMOS, f"sp_{half}"))
                   for device in netlist.find_fingers(text, transient.CORE, model, f"x_{half}", source)]
        text = netlist.split_net(text, transient.CORE, f"x_{half}", f"gm_{half}", devices)
    lines = (f"vgm_p gm_p x_p 0\nvgm_n gm_n x_n 0\n"
             f"iprobe 0 x_p dc 0 sin(0 {PROBE_PK} {PROBE})\n.ends {transient.CORE}")
    text, ended = re.subn(rf"(?m)^\.ends {transient.CORE}\s*$", lines, text)
    if ended != 1:
        raise ValueError(f"the extracted netlist does not close {transient.CORE} once")
    path = FOLDER / "cosira_probed.spice"
    path.write_text(text)
    return path


def sweep(level, cells, text, name):
    """One run of the transconductor's two tones: {vector: uniform window} over one sweep period."""
    on = netlist.find_fingers(text, transient.CORE, NMOS, "if_p", "x_p", gate="lo_p")
    sums = {"gm_switch": " + ".join(probe(device, NMOS, "gm") for device in on),
            "gds_switch": " + ".join(probe(device, NMOS, "gds") for device in on)}
    saves = ["v(rf_p)", "v(xdut.xcore.x_p)", "i(v.xdut.xcore.vgm_p)", "v(if_p)", "v(if_n)", "v(vcm_ref)",
             "v(xdut.xcore.lo_p)"]
    columns = saves + list(sums)
    saves += [probe(device, NMOS, part) for device in on for part in ("gm", "gds")]
    lets = "".join(f"let {vector} = {expression}\n" for vector, expression in sums.items())
    names = ["rf", "x", "i_gm", "if_p", "if_n", "vcm_ref", "lo_p"] + list(sums)
    # the transconductor's current drifts for some 20 ns after the tones start, and that skirt
    # stood above the products at -40 dBm
    settle = 60e-9
    stop = settle + SWEEP_PERIOD
    circuit = (static.STIMULUS + SWEEP).format(emf=f"{emf(level):.6g}", f1=SWEEP_TONES[0], f2=SWEEP_TONES[1],
                                               **static.fill(f"transconductor two-tone at {level} dBm", cells))
    control = SWEEP_CONTROL.format(saves=" ".join(saves), stop=f"{stop:.6g}", lets=lets, name=name, columns=" ".join(columns))
    spice.simulate(FOLDER, name, circuit + static.hold("a", circuit) + control)

    data = waveform.read_wrdata(FOLDER / f"{name}.dat", names)
    window = {}
    for vector in names:
        window["time"], window[vector] = waveform.resample(data["time"], data[vector], settle, SWEEP_PERIOD, 1, 5000)
    if tones.mean(window["lo_p"]) < 0.9 * float(os.environ["SIGNOFF_VDD"]):
        raise RuntimeError(f"{name}: the lo left state a (lo_p at {tones.mean(window['lo_p']):.3f} V)")
    return window


def wire_capacitance(text, net, leaves):
    """The wiring capacitance of a net of the extracted core that the named leaf blocks' own
    extractions do not hold, in F: the straps between blocks and what lies beside them."""
    own = sum(netlist.wiring((LEAVES / f"{cell}.spice").read_text(), cell, port) for cell, port in leaves)
    return max(netlist.wiring(text, transient.CORE, net) - own, 0.0)


def quad_block(iq, vif):
    """The capacitance that the quad's sources add to node x, in state a at the quad current, and the
    pair's current against the rise d of its source overdrive, iq + d / rsw + k2 d^2, fitted over
    40 to 160% of the quad current: (capacitance, rsw, k2)."""
    deck = QUAD.format(header=os.environ["SIGNOFF_HEADER"], leaves=LEAVES,
                       vif=f"{vif:.6g}", iq=f"{iq:.6g}", probe=PROBE,
                       low=f"{0.4 * iq:.6g}", high=f"{1.6 * iq:.6g}", step=f"{0.05 * iq:.6g}")
    log = spice.simulate(FOLDER, "quad", deck)
    admittance = complex(echoed(log, "quad y_real"), echoed(log, "quad y_imag"))
    print(f"quad_source_conductance = {admittance.real:.6g}")

    data = waveform.read_wrdata(FOLDER / "quad_dc.dat", ["x"])
    current, vx = data["time"], data["x"]
    if current.size < 20 or np.any(np.diff(vx) >= 0):
        raise RuntimeError("the quad's sweep did not give node x falling with its current at every step")
    rise = np.interp(iq, current, vx) - vx
    k2, slope, offset = np.polyfit(rise, current - iq, 2)
    residual = current - iq - np.polyval((k2, slope, offset), rise)
    print(f"quad_fit_rms_ua = {np.sqrt(np.mean(residual ** 2)) * 1e6:.6g}")
    return admittance.imag / (2 * np.pi * PROBE), 1 / slope, k2


def crossing_resistance(iq, vif, cross):
    """1/gds of a switch of a half with both gates at the lo crossing, each carrying half the quad current."""
    def total(drain, gate):
        return " + ".join(f"@n.xquad.{device}.n{NMOS}[gds]"
                          for device in netlist.find_fingers(quad, "cosira_quad", NMOS, drain, "x_p", gate=gate))

    quad = (LEAVES / "cosira_quad.spice").read_text()
    deck = CROSSING.format(header=os.environ["SIGNOFF_HEADER"], leaves=LEAVES, cross=f"{cross:.6g}",
                           vif=f"{vif:.6g}", iq=f"{iq:.6g}", gds_a=total("if_p", "lo_p"), gds_b=total("if_n", "lo_n"))
    log = spice.simulate(FOLDER, "crossing", deck)
    conductance = (echoed(log, "crossing gds_a") + echoed(log, "crossing gds_b")) / 2
    if conductance <= 0:
        raise RuntimeError(f"the switches at the crossing show a drain conductance of {conductance:.4g} S")
    return 1 / conductance


def transconductor(text):
    """gm, g3, the quad current, node x's loading, the on switch's conductances, the input
    resistance and the output common mode, with the lo held in state a."""
    cells = probed_core(text)
    low, high = (sweep(level, cells, text, f"sweep_{index}") for index, level in enumerate(SWEEP_LEVELS))
    products = twotone.products(*SWEEP_TONES)
    fitted = {}

    def phasors(window, vector, frequencies):
        return np.array([tones.phasor(window["time"], window[vector], frequency) for frequency in frequencies])

    # the ammeter carries the transconductor's current into node x; the quad carries it on
    fitted["iq"] = -tones.mean(low["i_gm"])
    if fitted["iq"] <= 0:
        raise RuntimeError(f"the transconductor draws {fitted['iq']:.4g} A from the quad")
    fitted["vx"] = tones.mean(low["x"])
    fitted["cm_offset"] = tones.mean((low["if_p"] + low["if_n"]) / 2 - low["vcm_ref"])

    # the on switch seen from its drain (gds) at its operating point; 1 / (gm + gds) is printed
    # beside the rsw that the quad's own sweep gives
    fitted["rout"] = 1 / tones.mean(low["gds_switch"])
    print(f"switch_source_resistance_op = {1 / tones.mean(low['gm_switch'] + low['gds_switch']):.6g}")

    # node x's loading at the probe: the transconductor devices' output admittance, the wiring of
    # node x outside the quad's own cell, and the quad's capacitance at its sources (from the .ac
    # run of the quad alone, its own wiring included)
    omega = 2 * np.pi * PROBE
    vx = tones.phasor(low["time"], low["x"], PROBE)
    admittance = -tones.phasor(low["time"], low["i_gm"], PROBE) / vx
    wire = wire_capacitance(text, "x_p", [("cosira_quad", "x_p")])
    quad, fitted["rsw"], fitted["k2"] = quad_block(fitted["iq"], float(os.environ["SIGNOFF_VDD"]) / 2 + fitted["cm_offset"])
    fitted["gx"] = admittance.real
    fitted["cx"] = admittance.imag / omega + wire + quad
    own = admittance.imag / omega
    print(f"node_x_gm_capacitance = {own:.6g}")
    print(f"node_x_quad_capacitance = {quad:.6g}")

    # what the rf drives: the current out of x into the transconductor, less its output admittance
    def drive(window, frequencies):
        frequencies = np.array(frequencies)
        loading = fitted["gx"] + 2j * np.pi * frequencies * own
        return -phasors(window, "i_gm", frequencies) - loading * phasors(window, "x", frequencies)

    pin = phasors(low, "rf", SWEEP_TONES)
    gm_complex = drive(low, SWEEP_TONES) / pin
    fitted["gm"] = float(np.mean(np.abs(gm_complex)))

    # the input resistance that leaves the pin the same share of the source voltage
    share = float(np.mean(np.abs(pin))) / emf(SWEEP_LEVELS[0])
    fitted["rin"] = 50 * share / (1 - share)

    # third order from the products of the higher level, signed against gm
    pin = phasors(high, "rf", SWEEP_TONES)
    gm_high = drive(high, SWEEP_TONES) / pin
    driven_products = drive(high, products)
    g3 = []
    for index, (one, other) in enumerate(((0, 1), (1, 0))):
        cubic = driven_products[index] / (0.75 * pin[one] ** 2 * np.conj(pin[other]))
        relative = cubic / (gm_high[one] ** 2 * np.conj(gm_high[other]))
        g3.append(math.copysign(abs(cubic), relative.real))
    fitted["g3"] = float(np.mean(g3))

    # slope of the products between the two levels, to show they are third order
    fundamentals = [np.abs(drive(window, SWEEP_TONES)) for window in (low, high)]
    intermods = [np.abs(drive(window, products)) for window in (low, high)]
    fundamental_slope, product_slope = twotone.slopes(SWEEP_LEVELS, fundamentals, intermods)
    print(f"sweep_fundamental_slope = {fundamental_slope:.6g}")
    print(f"sweep_product_slope = {product_slope:.6g}")
    print(f"sweep_gm_phase_deg = {math.degrees(float(np.angle(np.mean(gm_complex)))):.6g}")
    return fitted


def commutation(text):
    """The core with the lo running and the rf source off: the tanh width of the commutation
    and the lo input capacitance."""
    devices = {half: netlist.find_fingers(text, transient.CORE, NMOS, "if_p" if half == "p" else "if_n", "x_p", gate=gate)
               for half, gate in (("p", "lo_p"), ("n", "lo_n"))}
    saves = [probe(device, NMOS, "ids") for found in devices.values() for device in found]
    lets = "".join(f"let on_{half} = " + " + ".join(probe(device, NMOS, "ids") for device in found) + "\n"
                   for half, found in devices.items())
    deck = transient.deck("cosira core with the rf source off", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          "commutation", saves + ["v(lo_in_p)", "v(lo_in_n)"], lets)
    deck, count = re.subn(r"(?m)^(\.param .*\bvrf_pk=)\S+", r"\g<1>0", deck)
    written = re.search(r"(?m)^wrdata commutation\.dat .*$", deck)
    if count != 1 or not written:
        raise ValueError(f"{transient.TEMPLATE} no longer has the lines that the commutation run changes")
    deck = deck.replace(written[0], written[0] + " v(lo_in_p) v(lo_in_n) on_p on_n")

    # the buffer's edges settle within 60 ns from the nodesets; only the last 10 lo periods are fitted
    deck, count = re.subn(r"(?m)^tran .*$", "tran 5p 80n 60n 5p", deck)
    if count != 1:
        raise ValueError(f"{transient.TEMPLATE} holds {count} tran lines")
    spice.simulate(FOLDER, "commutation", deck)

    names = mixer.NAMES + ["lo_in_p", "lo_in_n", "on_p", "on_n"]
    data = waveform.read_wrdata(FOLDER / "commutation.dat", names)
    start = data["time"][-1] - 10e-9
    window = {}
    for vector in ("lo_in_p", "lo_in_n", "on_p", "on_n"):
        window["time"], window[vector] = waveform.resample(data["time"], data[vector], start, 1e-9, 10, 20000)
    total = window["on_p"] + window["on_n"]
    if np.min(total) <= 0:
        raise RuntimeError("the quad's current in the commutation run falls to zero")
    steer = (window["on_p"] - window["on_n"]) / total
    lo = window["lo_in_p"] - window["lo_in_n"]

    # tanh of the lo pins' voltage, shifted by the buffer's delay, against the switches' share;
    # the delay is searched over a whole lo period, so an inverting buffer is half a period late
    time = window["time"] - window["time"][0]

    def misfit(delay, width):
        shifted = np.interp((time - delay) % 10e-9, time, lo, period=10e-9)
        return float(np.mean((np.tanh(shifted / width) - steer) ** 2))

    def best_width(delay):
        found = optimize.minimize_scalar(lambda log_width: misfit(delay, math.exp(log_width)),
                                         bounds=(math.log(1e-3), math.log(1.0)), method="bounded", options={"xatol": 1e-4})
        return math.exp(found.x), found.fun

    coarse = min(np.arange(0, 1e-9, 2e-12), key=lambda delay: misfit(delay, 0.05))
    fine = [(delay, *best_width(delay)) for delay in coarse + np.arange(-4e-12, 4.5e-12, 1e-12)]
    delay, width, error = min(fine, key=lambda item: item[2])
    print(f"commutation_delay_ps = {delay * 1e12:.6g}")
    print(f"commutation_fit_rms = {math.sqrt(error):.6g}")

    # lo input capacitance from the pin's share of the source, 50 ohm a side
    pin = abs(tones.phasor(window["time"], window["lo_in_p"], LO))
    capacitance = math.sqrt(max((LO_EMF / pin) ** 2 - 1, 0)) / (2 * np.pi * LO * 50)

    # where the two lo phases at the quad's gates cross
    gates = {}
    for vector in ("lo_p", "lo_n"):
        gates[vector] = waveform.resample(data["time"], data[vector], start, 1e-9, 10, 20000)[1]
    cross = float(np.mean(mixer.crossings(gates["lo_p"], gates["lo_n"])))
    print(f"lo_cross_v = {cross:.6g}")
    return {"width": float(width), "clo": capacitance}, cross


def load(fitted, text):
    """The if loads' resistance and capacitance a side at 100 MHz."""
    wire_if = wire_capacitance(text, "if_p", [("cosira_load", "if_p"), ("cosira_quad", "if_p")])
    wire_cm = wire_capacitance(text, "cm", [("cosira_load", "cm"), ("cosira_cmfb", "cm")])
    deck = LOAD.format(header=os.environ["SIGNOFF_HEADER"], leaves=LEAVES, iq=f"{fitted['iq']:.6g}",
                       wire_if=f"{wire_if:.6g}", wire_cm=f"{wire_cm:.6g}")
    log = spice.simulate(FOLDER, "load", deck)
    impedance = complex(echoed(log, "load z_real"), echoed(log, "load z_imag"))
    admittance = 2 / impedance
    return {"rload": 1 / admittance.real, "cload": admittance.imag / (2 * np.pi * 100e6)}


def card(fitted):
    """The model's card, after the lines that load the compiled model."""
    compiled = ROOT / "build/model/cosira.osdi"
    if not compiled.is_file():
        raise OSError(f"no compiled model at {compiled}; make model builds it")
    return LOAD_MODEL.format(path=compiled) + MODEL_CARD.format(values=" ".join(f"{name}={fitted[name]:.8g}" for name in PARAMETERS))


def model_mixer(fitted):
    """The model in the mixer bench's circuit: its conversion gain in dB and if impedance in ohm."""
    source = transient.TEMPLATE.read_text()
    deck = source.replace(".include spice/cosira.spice",
                          f".include {os.environ['SIGNOFF_HEADER']}\n{MODEL_OPTIONS}{card(fitted)}")
    deck = re.sub(r"(?m)^xdut .* cosira$", MODEL_DUT, deck)
    deck = re.sub(r"(?m)^\.nodeset .*\n", "", deck)
    deck = re.sub(r"(?m)^save .*$", "save v(if_p) v(if_n)", deck)
    deck = re.sub(r"(?m)^wrdata mixer\.dat .*$", "wrdata model_mixer.dat v(if_p) v(if_n)", deck)
    if MODEL_DUT not in deck or "model_mixer.dat" not in deck:
        raise ValueError(f"{transient.TEMPLATE} no longer has the lines that the model replaces")
    spice.simulate(FOLDER, "model_mixer", deck)

    data = waveform.read_wrdata(FOLDER / "model_mixer.dat", ["if_p", "if_n"])
    bench = mixer.deck_tones(source)
    intermediate = bench["flo"] - bench["frf"]
    period = mixer.common_period([bench["frf"], bench["flo"], intermediate, bench["fz_low"], bench["fz_high"]])
    start = data["time"][-1] - mixer.CYCLES * period
    grid, if_p = waveform.resample(data["time"], data["if_p"], start, period, mixer.CYCLES, mixer.POINTS)
    _, if_n = waveform.resample(data["time"], data["if_n"], start, period, mixer.CYCLES, mixer.POINTS)
    probe_pk = mixer.deck_parameter(source, "iz_pk")
    impedance = float(np.mean([abs(tones.phasor(grid, if_p - if_n, bench[name])) / probe_pk
                               for name in ("fz_low", "fz_high")]))
    return tones.gain_db(tones.phasor(grid, if_p - if_n, intermediate), mixer.deck_parameter(source, "vrf_pk")), impedance


def model_two_tone(fitted, level, name):
    """The model's if output over one two-tone window: (fundamentals, products) in volts."""
    start = 40e-9
    deck = TWO_TONE.format(level=level, header=os.environ["SIGNOFF_HEADER"], options=MODEL_OPTIONS, card=card(fitted),
                           emf=f"{emf(level):.6g}", f1=TWO_TONES[0], f2=TWO_TONES[1], lo_emf=LO_EMF, dut=MODEL_DUT,
                           save_from=f"{start - 1e-9:.6g}", stop=f"{start + TWO_TONE_WINDOW:.6g}", name=name)
    spice.simulate(FOLDER, name, deck)
    data = waveform.read_wrdata(FOLDER / f"{name}.dat", ["if_p", "if_n"])
    grid, if_p = waveform.resample(data["time"], data["if_p"], start, TWO_TONE_WINDOW, 1, 40000)
    _, if_n = waveform.resample(data["time"], data["if_n"], start, TWO_TONE_WINDOW, 1, 40000)
    differential = if_p - if_n
    np.save(FOLDER / f"{name}.npy", np.vstack([grid, differential]))

    fundamentals = tuple(abs(LO - frequency) for frequency in TWO_TONES)
    products = tuple(abs(LO - frequency) for frequency in twotone.products(*TWO_TONES))
    return twotone.levels(grid, differential, fundamentals, products)


def main():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fitted = transconductor(text)
    switching, cross = commutation(text)
    fitted.update(switching)
    vif = float(os.environ["SIGNOFF_VDD"]) / 2 + fitted["cm_offset"]
    fitted["rcross"] = crossing_resistance(fitted["iq"], vif, cross)
    fitted.update(load(fitted, text))
    for name in PARAMETERS:
        print(f"model_{name} = {fitted[name]:.6g}")

    found = transient.run("mixer_run", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    gain, model_impedance = model_mixer(fitted)
    print(f"transistor_gain_db = {found['gain_db']:.6g}")
    print(f"transistor_iq_p_ma = {found['iq_p_ma']:.6g}")
    print(f"model_gain_db = {gain:.6g}")
    print(f"model_zif_ohm = {model_impedance:.6g}")
    print(f"transistor_zif_ohm = {found['zif_ohm']:.6g}")
    print(f"gain_error_db = {abs(gain - found['gain_db']):.6g}")

    records = [model_two_tone(fitted, level, f"two_tone_{index}") for index, level in enumerate(TWO_TONE_LEVELS)]
    intercepts = []
    for level, record in zip(TWO_TONE_LEVELS, records):
        intercepts.append(twotone.intercept_dbm(level, record["fundamental"], record["intermod"]))
        print(f"iip3_at_{abs(level):g}_dbm = {intercepts[-1]:.6g}")
    fundamental, product = twotone.slopes(TWO_TONE_LEVELS, [record["fundamental"] for record in records],
                                          [record["intermod"] for record in records])
    print(f"fundamental_slope = {fundamental:.6g}")
    print(f"im3_slope = {product:.6g}")

    # the intercept must hold at both levels of the test, so the row takes the lower
    print(f"iip3_dbm = {min(intercepts):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
