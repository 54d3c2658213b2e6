"""The model bench: block runs at one corner, the real-number model's parameters from them, and its figures,
with the channel deck's figures on transistors from its run alongside."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel, spectrum, waves
from .data import MeasurementError, figure, post, read_table
from .distortion import FREQUENCY as DISTORTION_FREQUENCY, path_distortion, phasors

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
FULL_SCALE = 0.8
PERIOD_NS = 1e3 / 28
SAMPLE_NS = 14 * PERIOD_NS
RECORD = 4096
# the stimulus grid; the drivers hold each step, which delays both paths alike by half a step
STEP_NS = 5.0
SEED = 7
CONVERSION_COLUMNS = ["instant_ns", "pin_v", "code", "gain", "word"]
COMPARATOR_OFFSET_3SIGMA = 10e-3
MODEL_SOURCES = ["model/lesgain_noise.sv", "model/lesgain_pins_model.sv", "model/lesgain_driver_model.sv",
                 "model/lesgain_array_model.sv", "model/lesgain_comparator_model.sv", "model/lesgain_model.sv",
                 "rtl/lesgain_logic.sv", "model/lesgain_model_run.sv"]
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# every inner node of both drivers starts from the first operating point
START_FROM_OPERATING_POINT = """
op
foreach node d1 d2 x1 x2 y1 y2 vcn vcp cmfb cmr tail ctail cs9 cs10 outin outip cms cmref zn zp sp sn
  let start = v(xhg.$node)
  alterparam start_hg_$node = $&start
  let start = v(xunity.$node)
  alterparam start_unity_$node = $&start
end
reset
"""

# drivers on one source with both arrays tracking, from the paths bench's circuit
DRIVER_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
""" + START_FROM_OPERATING_POINT + """save v(inp) v(inn) v(srcp) v(srcn) v(xcdach.p7a) v(xcdach.n7a) v(xcdacu.p7a) v(xcdacu.n7a)

* dc transfer over the high-gain path's own range; beyond its clamp a dc sweep converges
* point by point through gmin stepping, so the distortion run gives the large-signal terms
dc vsrcp 0.8 1.0 0.005
let source = v(srcp) - v(srcn)
let pin = v(inp) - v(inn)
let hg = v(xcdach.p7a) - v(xcdach.n7a)
let unity = v(xcdacu.p7a) - v(xcdacu.n7a)
wrdata model_dc.txt source pin hg unity

* response at each array to the pins
alter vsrcp acmag = 0.5
ac dec 40 100k 1g
let pin = v(inp) - v(inn)
let hg = (v(xcdach.p7a) - v(xcdach.n7a))/pin
let unity = (v(xcdacu.p7a) - v(xcdacu.n7a))/pin
let hg_re = real(hg)
let hg_im = imag(hg)
let unity_re = real(unity)
let unity_im = imag(unity)
wrdata model_ac.txt hg_re hg_im unity_re unity_im
.endc
.end
"""

# .noise needs the default sparse solver, so it runs in a deck of its own
NOISE_CONTROL = """
.control
""" + START_FROM_OPERATING_POINT + """noise v(xcdach.p7a, xcdach.n7a) vsrcp dec 20 10k 2g
setplot noise2
let hg_noise_v = onoise_total
echo "hg_noise_v = $&hg_noise_v"
setplot const
noise v(xcdacu.p7a, xcdacu.n7a) vsrcp dec 20 10k 2g
setplot noise4
let unity_noise_v = onoise_total
echo "unity_noise_v = $&unity_noise_v"
.endc
.end
"""


class Corner:
    """The run folder, the corner's header and netlist, and its temperature."""

    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not set: {', '.join(missing)}")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    def start(self, name, body):
        """Starts one deck of the header, the netlist and body in the run folder."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"lesgain model: {name}\n.include {self.header}\n.include {self.netlist}\n{body}")
        log = open(self.folder / f"{name}.log", "w")
        return name, subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                      stderr=subprocess.STDOUT)

    def finish(self, run):
        """Waits for a deck; returns its log, or fails on an error in it."""
        name, process = run
        code = process.wait()
        text = (self.folder / f"{name}.log").read_text()
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
        if code != 0 or errors:
            raise MeasurementError(f"the {name} deck failed: {errors[:3] or code}")
        return text

    def simulate(self, name, body):
        return self.finish(self.start(name, body))


def deck_body(path):
    """A project deck without its title line, with the channel's own include made absolute."""
    lines = Path(path).read_text().splitlines()[1:]
    top = ROOT / "spice" / "lesgain.spice"
    logic = ROOT / "spice" / "lesgain_logic.spice"
    body = []
    for line in lines:
        if line.strip().lower().startswith(".include") and "lesgain.spice" in line:
            text = top.read_text().replace(".include lesgain_logic.spice", logic.read_text())
            body.append(text.replace("$ROOT", str(ROOT)))
        else:
            body.append(line)
    return "\n".join(body) + "\n"


def driver_circuit():
    text = deck_body(ROOT / "benches" / "paths.sp")
    return text[:re.search(r"^\.control", text, re.MULTILINE).start()]


def printed(log, name):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasurementError(f"the log prints no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def odd_fit(x, y, order):
    """Offset, linear and cubic terms of y over x, least squares."""
    if x.size < 8:
        raise MeasurementError("too few points to fit a transfer")
    columns = [np.ones_like(x), x] + ([x**3] if order == 3 else [])
    terms = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)[0]
    return terms[0], terms[1], terms[2] if order == 3 else 0.0


def pin_network(dc, full, knee):
    """Input resistance of both drivers a side, from the dc sweep, and the conductance that the
    high-gain path loses in its clamp, from the pins against the source in the full-scale run."""
    slope_linear = np.polyfit(dc["source"], dc["pin"], 1)[0]
    clamped = np.abs(full["pin"]) > 1.5 * knee
    if clamped.sum() < 8:
        raise MeasurementError("the full-scale run holds too few points beyond the clamp knee")
    magnitude = np.abs(full["pin"][clamped])
    slope_clamped = np.polyfit(np.abs(full["source"][clamped]), magnitude, 1)[0]
    conductance = 1 / (SOURCE_OHM * slope_linear)
    input_ohm = 1 / (conductance - 1 / SOURCE_OHM)
    clamp_siemens = conductance - 1 / (SOURCE_OHM * slope_clamped)
    return input_ohm, clamp_siemens


def response(frequency, real, imaginary):
    """Gain at the lowest frequency, group delay at 1 MHz in ns, and the -3 dB bandwidth in Hz."""
    values = real + 1j * imaginary
    phase = np.unwrap(np.angle(values))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    magnitude = np.abs(values) / np.abs(values[0])
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if not below.size:
        raise MeasurementError("the response never falls 3 dB")
    edge = below[0]
    bandwidth = np.interp(1 / np.sqrt(2), magnitude[[edge, edge - 1]], frequency[[edge, edge - 1]])
    return np.abs(values[0]), float(np.interp(1e6, frequency, delay)) * 1e9, float(bandwidth)


def dynamic_cubic(table, gain):
    """Cubic term of the unity path that gives its third harmonic against the pins in the distortion run.

    The pins' own third harmonic is taken out, so the pin network is not counted twice.
    """
    pin1, pin3 = phasors(table["time"], table["pin"], DISTORTION_FREQUENCY)[[1, 3]]
    out1, out3 = phasors(table["time"], table["unity"], DISTORTION_FREQUENCY)[[1, 3]]
    if abs(pin1) == 0 or abs(out1) == 0:
        raise MeasurementError("the distortion run holds no tone")
    own = out3 / out1**3 * abs(out1)**2 - pin3 / pin1**3 * abs(pin1)**2
    third = abs(own) * np.sign(own.real) if own.real else abs(own)
    return 4 * gain * third / abs(pin1)**2


def capacitors(netlist):
    """Each distinct MIM strip of the array as (w, l) with the bits and halves that use it."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt lesgain_cdac .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError("the netlist has no lesgain_cdac")
    strips = re.findall(r"^xc(p)(\d|d)([ab])\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                        match.group(0), re.MULTILINE | re.IGNORECASE)
    wires = re.findall(r"^cw_topp\s+\S+\s+\S+\s+([\d.]+)f", match.group(0), re.MULTILINE | re.IGNORECASE)
    if len(strips) != 18 or len(wires) != 1:
        raise MeasurementError(f"the array has {len(strips)} strips a side and {len(wires)} top wire loads, "
                               "where 18 and 1 were expected")
    return [(bit, half, float(width), float(length)) for _, bit, half, width, length in strips], float(wires[0]) * 1e-15


def array_weights(corner):
    """Weights of bits 0 to 7, the sampled capacitance and the total on a top plate, from an ac run of the strips."""
    strips, wire = capacitors(corner.netlist)
    lines = []
    for index, (_, _, width, length) in enumerate(strips):
        lines += [f"v{index} n{index} 0 dc 0 ac 1",
                  f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    measures = "\n".join(f"let c{index} = -imag(i(v{index}))/(2*pi*1e6)\necho \"c{index} = $&c{index}\""
                         for index in range(len(strips)))
    log = corner.simulate("capacitors", "\n".join(lines) + f"\n.control\nac lin 1 1meg 1meg\n{measures}\n.endc\n.end\n")
    values = [printed(log, f"c{index}") for index in range(len(strips))]
    weights = [0.0] * 8
    sampled = 0.0
    for (bit, _, _, _), value in zip(strips, values):
        sampled += value
        if bit != "d":
            weights[int(bit)] += value
    return weights, sampled, sampled + wire


def driver_parameters(corner):
    corner.simulate("drivers", driver_circuit() + DRIVER_CONTROL)
    dc = read_table(corner.folder / "model_dc.txt", ["source", "pin", "hg", "unity"])
    ac = read_table(corner.folder / "model_ac.txt", ["frequency", "hg_re", "hg_im", "unity_re", "unity_im"])
    parameters = {}

    offset, gain, _ = odd_fit(dc["pin"], dc["unity"], 1)
    parameters.update(unity_gain=gain, unity_offset=offset)
    offset, gain, cubic = odd_fit(dc["pin"], dc["hg"], 3)
    parameters.update(hg_gain=gain, hg_offset=offset, hg_cubic=cubic)

    for path in ("hg", "unity"):
        _, delay, bandwidth = response(ac["frequency"], ac[f"{path}_re"], ac[f"{path}_im"])
        parameters[f"{path}_delay_ns"] = delay
        parameters[f"{path}_bandwidth_hz"] = bandwidth

    log = corner.simulate("noise", driver_circuit().replace(" klu", "") + NOISE_CONTROL)
    for path in ("hg", "unity"):
        parameters[f"{path}_noise_driver"] = printed(log, f"{path}_noise_v")

    corner.simulate("distortion", deck_body(ROOT / "benches" / "distortion.sp"))
    full = read_table(corner.folder / "distortion_full.txt", ["time", "pin", "hg", "unity", "source"])
    clamp = (full["hg"].max() - full["hg"].min()) / 2
    knee = clamp / abs(parameters["hg_gain"])
    input_ohm, clamp_siemens = pin_network(dc, full, knee)
    parameters.update(hg_clamp=clamp, knee=knee, source_ohm=SOURCE_OHM, input_ohm=input_ohm,
                      clamp_siemens=clamp_siemens, unity_cubic=dynamic_cubic(full, parameters["unity_gain"]))
    return parameters


def comparator_parameters(corner):
    log = corner.simulate("comparator", deck_body(ROOT / "benches" / "comparator.sp"))
    return {"comparator_offset": printed(log, "offset_mv") * 1e-3,
            "comparator_noise": printed(log, "noise_mv") * 1e-3,
            "comparator_delay_ns": max(printed(log, "delay_rise_ns"), printed(log, "delay_fall_ns"))}


def transistor_run(corner, run):
    """The channel deck's figures on transistors, once its deck is done."""
    corner.finish(run)
    return channel.measure(channel.read_run(corner.folder))


def channel_levels():
    """Levels of the channel bench in LSB, in its order, and the factor that raises them to the source."""
    text = (ROOT / "benches" / "channel.sp").read_text()
    found = dict(re.findall(r"\b(l\d)=(-?[\d.]+)", text))
    resistance = re.findall(r"\brpin=([\d.]+)", text)
    if len(found) != channel.LEVELS or len(resistance) != 1:
        raise MeasurementError(f"the channel deck names {len(found)} levels and {len(resistance)} pin resistances")
    return [float(found[f"l{index + 1}"]) for index in range(channel.LEVELS)], 1 + SOURCE_OHM / float(resistance[0])


def record_times():
    """Stimulus instants in seconds for a record with a few samples of warm-up."""
    return np.arange(0, (RECORD + 4) * SAMPLE_NS, STEP_NS) * 1e-9


class Model:
    """The model compiled into a folder, with its parameter file there."""

    def __init__(self, folder, parameters, label="model", compile_now=True):
        self.folder = Path(folder)
        self.parameters = parameters
        self.program = self.folder / "model.vvp"
        self.parameter_file = self.folder / f"{label}_parameters.txt"
        self.parameter_file.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
        if not compile_now:
            return
        result = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-Wno-sensitivity-entire-array",
                                 "-s", "lesgain_model_run", "-o", str(self.program),
                                 *[str(ROOT / source) for source in MODEL_SOURCES]],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"the model does not compile: {result.stderr.strip()[:400]}")

    def variant(self, label, **changes):
        """The same compiled model with some parameters changed, in a parameter file of its own."""
        return Model(self.folder, {**self.parameters, **changes}, label, compile_now=False)

    @property
    def divider(self):
        """Pin voltage over source voltage below the clamp knee."""
        return 1 / (1 + self.parameters["source_ohm"] / self.parameters["input_ohm"])

    def run(self, name, source, step_ns, conversions, mode, skip=2):
        """Runs the model on a source sampled every step_ns; returns its conversions as a table."""
        stimulus = self.folder / f"{name}_stimulus.txt"
        output = self.folder / f"{name}_model.txt"
        with open(stimulus, "w") as handle:
            handle.write(f"step {step_ns}\n")
            np.savetxt(handle, source, fmt="%.9e")
        result = subprocess.run(["vvp", "-n", str(self.program), f"+stimulus={stimulus}", f"+out={output}",
                                 f"+parameters={self.parameter_file}", f"+conversions={conversions}",
                                 f"+skip={skip}", f"+mode={mode}"], capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasurementError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
        table = read_table(output, CONVERSION_COLUMNS)
        if table["word"].size != conversions:
            raise MeasurementError(f"the model run {name} gave {table['word'].size} of {conversions} conversions")
        return table

    def first_instant(self):
        """Sampling instant of the first conversion, in ns."""
        table = self.run("timing", np.zeros(2000), 5.0, 2, 0, skip=0)
        return float(table["instant_ns"][0])

    def tone(self, name, level, mode, tone_bin):
        """A coherent tone at `level` of full scale at the pins, RECORD conversions."""
        frequency = spectrum.tone_frequency(tone_bin, RECORD)
        source = level * FULL_SCALE / self.divider * np.sin(2 * np.pi * frequency * record_times())
        return self.run(name, source, STEP_NS, RECORD, mode)

    def carriers(self, name, mode):
        signal = spectrum.multitone(RECORD, SEED)
        return self.run(name, signal(record_times()) / self.divider, STEP_NS, RECORD, mode), signal

    def levels(self, levels, raised):
        """The channel bench's source levels, each held from the start of its sample's tracking."""
        first = self.first_instant()
        skip = 2
        step = 1.0
        starts = [first + (skip + index) * SAMPLE_NS - 3 * PERIOD_NS for index in range(len(levels))]
        time = np.arange(0, starts[-1] + 2 * SAMPLE_NS, step)
        corners_ns, values = [0.0], [0.0]
        for start, level in zip(starts, levels):
            corners_ns += [start, start + 1.0]
            values += [values[-1], raised * level * waves.LSB]
        source = np.interp(time, corners_ns, values)
        return self.run("levels", source, step, len(levels), 0, skip=skip)


def read_parameters(path):
    """A parameter file as the model reads it: one 'name value' a line."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            parameters[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}, line {number}: not 'name value'") from None
    if not parameters:
        raise MeasurementError(f"{path} holds no parameters")
    return parameters


def codes_in_lsb(table, mode):
    """The record on the 9-bit scale: unity words over 4, or the companded reconstruction."""
    if mode == 1:
        return table["word"] / 4
    return spectrum.reconstruct(table["word"].astype(int), table["gain"].astype(int))


def agreement(model_words, transistor_words):
    """The worst difference of two word lists, on the 9-bit scale."""
    model_words, transistor_words = np.asarray(model_words, float), np.asarray(transistor_words, float)
    if model_words.size == 0 or model_words.shape != transistor_words.shape:
        raise MeasurementError("the word lists are empty or of unequal length")
    return float(np.max(np.abs(model_words - transistor_words))) / 4


def report():
    corner = Corner()

    # the channel on transistors is the longest run, so it goes alongside the others
    channel_run = corner.start("channel", deck_body(ROOT / "benches" / "channel.sp"))
    try:
        figures(corner, channel_run)
    finally:
        if channel_run[1].poll() is None:
            channel_run[1].kill()


def figures(corner, channel_run):
    parameters = driver_parameters(corner)
    weights, sampled, total = array_weights(corner)
    parameters.update({f"weight{bit}": weight for bit, weight in enumerate(weights)})
    parameters.update(sampled=sampled, total=total, vref=waves.VREF)
    kt_c = math.sqrt(2 * BOLTZMANN * corner.kelvin / total)
    for path in ("hg", "unity"):
        parameters[f"{path}_noise"] = math.hypot(parameters[f"{path}_noise_driver"], kt_c)
    parameters.update(comparator_parameters(corner))

    unity_thd, hg_thd, _ = path_distortion(corner.folder)
    figure("unity_thd_dbc", unity_thd)
    figure("hg_thd_dbc", hg_thd)

    # input-referred noise, an estimate from .noise, kT/C and the comparator's integration
    for path in ("hg", "unity"):
        at_array = math.hypot(parameters[f"{path}_noise"], parameters["comparator_noise"] * total / sampled)
        figure(f"input_noise_{path}_mv", at_array / abs(parameters[f"{path}_gain"]) * 1e3)
    model_parameters = {name: value for name, value in parameters.items() if not name.endswith("_driver")}
    for name, value in parameters.items():
        print(f"parameter {name}: {value:.6g}")
    model = Model(corner.folder, model_parameters)

    tone_bin = spectrum.tone_bin(RECORD)
    unity_full = model.tone("unity_full", 1.0, 1, tone_bin)
    sub_sndr = spectrum.tone_sndr(codes_in_lsb(unity_full, 1), tone_bin)
    unity_small = model.tone("unity_small", 0.1, 1, tone_bin)
    auto_small = model.tone("auto_small", 0.1, 0, tone_bin)
    sndr_unity_small = spectrum.tone_sndr(codes_in_lsb(unity_small, 1), tone_bin)
    sndr_auto_small = spectrum.tone_sndr(codes_in_lsb(auto_small, 0), tone_bin)
    figure("sub_sndr_db", sub_sndr)

    # the comparator's offset at the 3-sigma bound of its budget, which the 9 LSB of range
    # beyond full scale must absorb without clipping
    shifted = model.variant("offset", comparator_offset=COMPARATOR_OFFSET_3SIGMA)
    unity_shifted = shifted.tone("unity_full_offset", 1.0, 1, tone_bin)
    figure("sub_sndr_offset_db", spectrum.tone_sndr(codes_in_lsb(unity_shifted, 1), tone_bin))
    figure("sndr_small_unity_db", sndr_unity_small)
    figure("sndr_small_auto_db", sndr_auto_small)
    figure("sndr_gain_db", sndr_auto_small - sndr_unity_small)

    for mode, label in ((0, "auto"), (1, "unity")):
        table, signal = model.carriers(f"carriers_{label}", mode)
        figure(f"carriers_sndr_{label}_db", spectrum.multitone_sndr(codes_in_lsb(table, mode), signal.bins))

    levels, raised = channel_levels()
    modelled = model.levels(levels, raised)
    transistors = transistor_run(corner, channel_run)
    channel.print_levels(transistors)
    channel.print_figures(transistors)
    for level, (x, word, gain), model_word in zip(levels, transistors.samples, modelled["word"]):
        print(f"model at level {level:+6.1f} LSB: transistors {word:+5d} (gain {gain}), model {int(model_word):+5d}")
    figure("agreement_lsb", agreement(modelled["word"], [word for _, word, _ in transistors.samples]))


def main():
    return post("model", report)


if __name__ == "__main__":
    sys.exit(main())
