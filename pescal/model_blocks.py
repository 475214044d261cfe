import json
import math
import os
import re
from pathlib import Path

import numpy as np

from pescal import model
from pescal.wave import MeasureError

# RUN SETTINGS
STEP = 0.3125e-9             # analog step, 32 to a reference period
RELEASE = 200e-9             # rst_n rises, as in the lock bench
SETTLE = 20e-6               # after release, before the jitter record
RECORD = 200e-6              # jitter record, two bins below 10 kHz
REF_AMPLITUDE = 0.4          # sine peak behind 50 ohm
SEQ_DELAY = 0.2e-9           # bridge and kit buffer after a sequencer flop
DIV_DELAY = 0.1e-9           # ripple through the four TSPC stages
REF_DELAY = 0.3e-9           # input buffer
NOMINAL_FILTER = model.Filter(12e3, 13e-12, 0.2e-12, 10e3, 0.2e-12)
TABLE_POINTS = 61

# Parameters that come from the array and pescal_vcobias. Until those blocks have their own
# simulations here, nominal values stand in, and only when asked for by name.
FALLBACK_NAME = "nominal"
FALLBACK = {
    "line_gain": (25e-9, "line gain at lock, 25 ns/V (Pescal architecture, Loops)"),
    "bias_tau": (2e-9, "replica bias-node pole, 2 ns (estimate: 16 cells' gates behind 1/gm of the line diodes)"),
    "kfine": (0.9e9, "fine-tune gain, 0.9 GHz/V (PLL loop filter, Loop arithmetic)"),
    "pretune": (0.0, "pre-tune error, 0%"),
    "coarse_fast_tau": (5e-9, "coarse bias pole with the bypass closed, 5 ns (estimate: 10 pF behind the ring diodes)"),
    "coarse_tau": (1 / (2 * math.pi * 16e3), "coarse bias filter, 16 kHz (Pescal architecture, Noise and jitter)"),
    "ring_l1m_dbc": (-92.0, "ring own phase noise, -92 dBc/Hz at 1 MHz (Pescal architecture, Noise and jitter)"),
    "bias_l1m_dbc": (-95.0, "coarse and fine bias lines, -95 dBc/Hz at 1 MHz (Pescal architecture, Noise and jitter)"),
}


# DECKS

def stdcells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def _head(title, header, netlist, cells):
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n.include "{cells}"\n'


PUMP = """
* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* SWITCH DRIVERS
* Static levels reach the switch gates through kit inverters.
vhigh hi 0 {vdd}
vlow lo 0 0
xdrvh on lo vlogic 0 sg13g2_inv_1
xdrvl off hi vlogic 0 sg13g2_inv_1

* PUMPS
* Outputs are held at mid-supply, where the loops sit at lock.
xup40 on off off on oup40 bias1 vdd 0 pescal_cp icp=40u
xdn40 off on on off odn40 bias2 vdd 0 pescal_cp icp=40u
xup20 on off off on oup20 bias3 vdd 0 pescal_cp icp=20u
xdn20 off on on off odn20 bias4 vdd 0 pescal_cp icp=20u
vup40 oup40 0 dc {vdd/2} ac 1
vdn40 odn40 0 dc {vdd/2} ac 1
vup20 oup20 0 dc {vdd/2}
vdn20 odn20 0 dc {vdd/2}

* CURRENT SENSE
* One ohm from each held output current, so .noise reads the pump's current noise.
hup40 nup40 0 vup40 1
hdn40 ndn40 0 vdn40 1

.control
set num_threads=1
op
let pll_i_up = i(vup40)
let pll_i_dn = -i(vdn40)
let dll_i_raise = i(vup20)
let dll_i_lower = -i(vdn20)
echo "pll_i_up = $&pll_i_up"
echo "pll_i_dn = $&pll_i_dn"
echo "dll_i_raise = $&dll_i_raise"
echo "dll_i_lower = $&dll_i_lower"

noise v(nup40) vup40 dec 10 1meg 10meg
setplot noise1
let pll_noise_up = onoise_spectrum[0]^2
let pll_noise_up_10m = onoise_spectrum[10]^2
echo "pll_noise_up = $&pll_noise_up"
echo "pll_noise_up_10m = $&pll_noise_up_10m"

noise v(ndn40) vdn40 dec 10 1meg 10meg
setplot noise3
let pll_noise_dn = onoise_spectrum[0]^2
let pll_noise_dn_10m = onoise_spectrum[10]^2
echo "pll_noise_dn = $&pll_noise_dn"
echo "pll_noise_dn_10m = $&pll_noise_dn_10m"
.endc
.end
"""

FILTERS = """
* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vhalf half 0 {vdd/2}

* RESETS LOW THROUGH KIT BUFFERS
vlow lo 0 0
xrstpll rstpll lo vlogic 0 sg13g2_buf_2
xrstdll rstdll lo vlogic 0 sg13g2_buf_2

* PLL FILTER
* The idle 40 uA pump loads cp. A PMOS pair stands in for the fine V-to-I input on vtune.
xpll cp vtune rstpll vdd 0 pescal_pll_lf
xpllpump lo vlogic lo vlogic cp pllbias vdd 0 pescal_cp icp=40u
xtunep tunei vtune vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xtunen tunei tunei 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
rpllhold cp half 1g

* DLL FILTER
* The idle 20 uA pump loads vctrl. A PMOS stands in for the replica's V-to-I input.
xdll vctrl rstdll vdd 0 pescal_dll_lf
xdllpump lo vlogic lo vlogic vctrl dllbias vdd 0 pescal_cp icp=40u
xctrlp ctrli vctrl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xctrln ctrli ctrli 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
rdllhold vctrl half 1g

* AC PROBES
iprobepll 0 cp dc 0 ac 1
iprobedll 0 vctrl dc 0 ac 1

.control
set num_threads=1
save cp vtune vctrl
ac dec 10 10k 1g
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata filters.txt v(cp) v(vtune) v(vctrl)

.endc
.end
"""

PFD = """
* SUPPLIES
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vpll vddpll 0 {vdd}
vdll vdddll 0 {vdd}
vlow lo 0 0
xrstlf rstlf lo vdd 0 sg13g2_buf_2

* CLOCKS
* 50 ps edges into kit inverters, so the sources are written inverted. fb leads ref by 30 ps,
* so up carries the reset pulse alone.
vrefs refs 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vfbs fbs 0 pulse({vdd} 0 4.97n 50p 50p 4.95n 10n)
vrsts rsts 0 pwl(0 0 20n 0 20.05n {vdd})
xdrvrefpll refpll refs vdd 0 sg13g2_inv_1
xdrvrefdll refdll refs vdd 0 sg13g2_inv_1
xdrvfbpll fbpll fbs vdd 0 sg13g2_inv_1
xdrvfbdll fbdll fbs vdd 0 sg13g2_inv_1
xdrvrst rst rsts vdd 0 sg13g2_inv_1

* DETECTORS, PUMPS AND FILTERS
xpfdpll refpll fbpll rst uppll upbpll dnpll dnbpll vddpll 0 pescal_pfd_pll
xcppll uppll upbpll dnpll dnbpll cp biaspll vdd 0 pescal_cp icp=40u
xlfpll cp vtune rstlf vdd 0 pescal_pll_lf
xpfddll refdll fbdll rst updll upbdll dndll dnbdll vdddll 0 pescal_pfd
xcpdll updll upbdll dndll dnbdll vctrl biasdll vdd 0 pescal_cp icp=40u
xlfdll vctrl rstlf vdd 0 pescal_dll_lf
.ic v(cp)={vdd/2} v(vtune)={vdd/2} v(xlfpll.mid)={vdd/2} v(vctrl)={vdd/2}

.control
set num_threads=1
save half uppll dnpll updll dndll
tran 2p 60n 0 10p
meas tran pllrise when v(uppll)=v(half) rise=1 from=54n
meas tran pllfall when v(uppll)=v(half) fall=1 from=54n
meas tran dllrise when v(updll)=v(half) rise=1 from=54n
meas tran dllfall when v(updll)=v(half) fall=1 from=54n
let pll_pfd_reset = pllfall - pllrise
let dll_pfd_reset = dllfall - dllrise
echo "pll_pfd_reset = $&pll_pfd_reset"
echo "dll_pfd_reset = $&dll_pfd_reset"
.endc
.end
"""

INBUF = """
* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* REFERENCE SOURCE
* 50 ohm, the noise input. The sine itself only sets the slope in the arithmetic.
vsrc src 0 dc 0 ac 1
rsrc src in 50

* BUFFER AND ITS LOADS
* Kit buffers stand for the line's first cell, both detectors and the sequencer.
xbuf in ref vdd 0 pescal_inbuf
xloadline l1 ref vload 0 sg13g2_buf_2
xloadpll l2 ref vload 0 sg13g2_buf_1
xloaddll l3 ref vload 0 sg13g2_buf_1
xloadseq l4 ref vload 0 sg13g2_buf_1

.control
set num_threads=1
noise v(xbuf.amp) vsrc dec 20 1k 10g
setplot noise2
let ref_noise_v = onoise_total
echo "ref_noise_v = $&ref_noise_v"
ac lin 1 100meg 100meg
let ref_gain = mag(v(xbuf.amp))
echo "ref_gain = $&ref_gain"
.endc
.end
"""

DECKS = {
    "pump": ("Charge pump currents and output noise for the loop model", PUMP),
    "filters": ("Loop filter impedances for the loop model", FILTERS),
    "pfd": ("Phase detector reset pulse for the loop model", PFD),
    "inbuf": ("Input buffer noise for the loop model", INBUF),
}


def write_decks(folder, header, netlist):
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    cells = stdcells()
    written = []
    for name, (title, body) in DECKS.items():
        path = folder / f"{name}.sp"
        path.write_text(_head(title, header, netlist, cells) + body)
        written.append(path)
    return written


# LOGS

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such vector|Unable to open|^Undefined parameter|failed!", re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def read_log(path, names):
    """The named values that an ngspice log echoes. Any error line or missing value fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    if error := ERRORS.search(text):
        line = text[error.start():].split("\n")[0].strip()
        raise MeasureError(f"{path.name}: ngspice reported: {line}")
    found = {}
    for name, value in VALUE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path.name}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path.name}: {', '.join(bad)} is not a number")
    return {name: found[name] for name in names}


def read_ac(path, columns=3):
    """Frequency and complex columns of a wrdata file of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path.name}: unreadable row ({error})") from None
    if data.shape[1] != 1 + 2 * columns or len(header) != data.shape[1]:
        raise MeasureError(f"{path.name}: {data.shape[1]} columns, expected frequency and {columns} complex")
    if data.shape[0] < 6 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: too few rows or a value that is not a number")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]


def capacitance_at(freq, impedance, at=1e6):
    """Capacitance (F) seen in an impedance at one frequency, from its reactive part."""
    index = int(np.argmin(np.abs(np.log(freq / at))))
    reactance = impedance[index].imag
    if not reactance < 0:
        raise MeasureError(f"the impedance at {freq[index]:.3g} Hz is not capacitive")
    return -1 / (2 * np.pi * freq[index] * reactance)


# PARAMETERS

def measured(folder):
    """Every parameter that the block simulations give, with its source."""
    folder = Path(folder)
    values, sources = {}, {}

    pump = read_log(folder / "pump.log", ["pll_i_up", "pll_i_dn", "dll_i_raise", "dll_i_lower", "pll_noise_up", "pll_noise_dn"])
    for name, value in pump.items():
        if not value > 0:
            raise MeasureError(f"pump.log: {name} is {value:g}, it must be positive")
    values |= pump
    sources |= dict.fromkeys(pump, "pescal_cp, operating point and .noise at 1 MHz")

    freq, (z_cp, z_tune, z_ctrl) = read_ac(folder / "filters.txt")
    band = (freq >= 10e3) & (freq <= 200e6)
    filt, error = model.fit_filter(freq[band], z_cp[band], z_tune[band], NOMINAL_FILTER)
    if error > 0.1:
        raise MeasureError(f"the PLL filter fit misses the AC run by {error * 100:.1f}%")
    values |= {"r1": filt.r1, "c1": filt.c1, "c2": filt.c2, "r3": filt.r3, "c3": filt.c3, "filter_fit_error": error}
    sources |= dict.fromkeys(["r1", "c1", "c2", "r3", "c3", "filter_fit_error"], "pescal_pll_lf, AC fit")
    values["dll_c"] = capacitance_at(freq, z_ctrl)
    sources["dll_c"] = "pescal_dll_lf, AC at 1 MHz"

    pfd = read_log(folder / "pfd.log", ["pll_pfd_reset", "dll_pfd_reset"])
    for name, value in pfd.items():
        if not 0 < value < 2e-9:
            raise MeasureError(f"pfd.log: {name} is {value:g} s, outside 0 to 2 ns")
    values |= pfd
    sources |= dict.fromkeys(pfd, "pescal_pfd, transient with its pumps")

    # ngspice gives the integrated noise as an rms voltage
    inbuf = read_log(folder / "inbuf.log", ["ref_noise_v", "ref_gain"])
    if not inbuf["ref_gain"] > 1 or not inbuf["ref_noise_v"] > 0:
        raise MeasureError(f"inbuf.log: gain {inbuf['ref_gain']:g} and noise {inbuf['ref_noise_v']:g} V are not usable")
    slope = inbuf["ref_gain"] * 2 * np.pi / model.REF_PERIOD * REF_AMPLITUDE
    values["ref_jitter"] = float(inbuf["ref_noise_v"] / slope)
    sources["ref_jitter"] = "pescal_inbuf, .noise at its trip point over its gain at 100 MHz"
    return values, sources


def complete(values, sources, fallback=None):
    """Adds the array's parameters from the named fallback, or fails naming the missing ones."""
    missing = [name for name in FALLBACK if name not in values]
    if missing and fallback != FALLBACK_NAME:
        raise MeasureError(f"no block simulation gives {', '.join(missing)}; "
                           f"set PESCAL_MODEL_FALLBACK={FALLBACK_NAME} to run on nominal values")
    values, sources = dict(values), dict(sources)
    for name in missing:
        values[name], note = FALLBACK[name]
        sources[name] = f"fallback: {note}"
    if "line_volts" not in values:
        volts, delays = model.line_table(values["line_gain"], values["vdd"], TABLE_POINTS)
        values["line_volts"], values["line_delays"] = volts.tolist(), delays.tolist()
        sources["line_volts"] = sources["line_delays"] = f"{sources['line_gain']}, as a table"
    return values, sources


def corner_values(environ):
    """Supply, temperature and seed of the run from signoff's variables."""
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    seed = environ.get("SIGNOFF_SEED", "") or "1"
    if not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is '{seed}', not a whole number")
    return {"vdd": vdd, "temp": temp, "seed": int(seed)}


# SYSTEMVERILOG PARAMETERS

def _real(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"localparam real {name} = {value:.12g};"


def sv_include(values):
    """The model's parameters as SystemVerilog, in its units (ns, GHz, A, F, C)."""
    filt = model.Filter(values["r1"], values["c1"], values["c2"], values["r3"], values["c3"])
    phi = model.step_matrix(filt, STEP)
    record_stop = RELEASE + SETTLE + RECORD
    ring_dbc = model.combined_dbc(values["ring_l1m_dbc"], values["bias_l1m_dbc"])
    lines = [
        f"localparam int SEED = {int(values['seed'])};",
        _real("VDD", values["vdd"]),
        _real("STEP_NS", STEP * 1e9),
        _real("RELEASE_NS", RELEASE * 1e9),
        _real("STOP_NS", record_stop * 1e9),
        _real("REF_PERIOD_NS", model.REF_PERIOD * 1e9),
        _real("REF_DELAY_NS", REF_DELAY * 1e9),
        _real("REF_JITTER_NS", values["ref_jitter"] * 1e9),
        _real("SEQ_DELAY_NS", SEQ_DELAY * 1e9),
        _real("DIV_DELAY_NS", DIV_DELAY * 1e9),
        _real("DLL_I_RAISE", values["dll_i_raise"]),
        _real("DLL_I_LOWER", values["dll_i_lower"]),
        _real("DLL_C", values["dll_c"]),
        _real("DLL_PFD_RESET_NS", values["dll_pfd_reset"] * 1e9),
        _real("BIAS_TAU_NS", values["bias_tau"] * 1e9),
        _real("COARSE_FAST_TAU_NS", values["coarse_fast_tau"] * 1e9),
        _real("COARSE_TAU_NS", values["coarse_tau"] * 1e9),
        _real("PRETUNE", values["pretune"]),
        _real("KFINE_GHZ_PER_V", values["kfine"] * 1e-9),
        _real("RING_NOISE", model.ring_noise_cycles(ring_dbc)),
        _real("PLL_I_UP", values["pll_i_up"]),
        _real("PLL_I_DN", values["pll_i_dn"]),
        _real("PLL_NOISE_UP", values["pll_noise_up"]),
        _real("PLL_NOISE_DN", values["pll_noise_dn"]),
        _real("PLL_PFD_RESET_NS", values["pll_pfd_reset"] * 1e9),
        _real("C1", filt.c1),
        _real("C2", filt.c2),
        _real("C3", filt.c3),
        _real("Q_R1_SIGMA", model.resistor_charge_sigma(filt.r1, values["temp"], STEP)),
        _real("Q_R3_SIGMA", model.resistor_charge_sigma(filt.r3, values["temp"], STEP)),
    ]
    lines += [_real(f"PHI_{row}{column}", phi[row, column]) for row in range(3) for column in range(3)]

    volts, delays = np.asarray(values["line_volts"]), np.asarray(values["line_delays"]) * 1e9
    if len(volts) < 2 or np.any(np.diff(volts) <= 0) or np.any(delays <= 0):
        raise MeasureError("the line table needs rising vctrl and positive delays")
    lines += ["", "function automatic real line_table_delay(input real v);",
              f"  if (v <= {volts[0]:.9g}) return {delays[0]:.9g};"]
    for k in range(1, len(volts)):
        slope = (delays[k] - delays[k - 1]) / (volts[k] - volts[k - 1])
        lines.append(f"  if (v <= {volts[k]:.9g}) return {delays[k - 1]:.9g} + (v - {volts[k - 1]:.9g}) * {slope:.9g};")
    lines += [f"  return {delays[-1]:.9g};", "endfunction", ""]
    return "\n".join(lines)


def save(folder, values, sources):
    folder = Path(folder)
    (folder / "model_params.svh").write_text(sv_include(values))
    (folder / "params.json").write_text(json.dumps({"values": values, "sources": sources}, indent=1))


def load(folder):
    path = Path(folder) / "params.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
        return data["values"], data["sources"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
