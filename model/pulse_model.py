import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure_pulse
from model.crossing import enable_window, level_crossings, level_pulses
from model.spectrum import fourier_transform, power_dbm, prbs, train_window_power
from model.trim_search import SimulationError, pulse_body, spice_init
from model.waveform import MeasureError, read, resample

root = Path(__file__).resolve().parent.parent
boltzmann = 1.380649e-23

# train and windows
train_rate = 100e6
prbs_order = 15
window_hz = 1e6
window_range = (0.96e9, 10.6e9)
psd_band = (3.1e9, 10.6e9)
gps_band = (0.96e9, 1.61e9)
bond_wire = "1n"

# sampling of drv and the filter's response
sample_step = 2e-12
ac_step = 20e6
ac_stop = 250e9
ringdown = 4e-9
spectrum_resolution = 0.5e6

# core run window around tosc, as replayed from the glitch run
tosc_lead = 0.3e-9
tosc_tail = 0.4e-9
replay_tolerance = 1e-3

# tosc load taken as the mean input capacitance of the core over this many levels of tosc
tosc_levels = 5

noise_band = ("1meg", "200g")
width_step = 1e-12
rppd_noise_tolerance = 0.1

core_columns = ["out", "drv", "vddi", "tosc", "osc", "en", "n2", "n1"]
filter_columns = ["h_re", "h_im", "bond_re", "bond_im"]

cpu_seconds = {}

failure = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*")


# decks

def includes(*paths):
    return [f'.include "{path}"' for path in paths]


def corner_preamble(title, kit_cells=False):
    """Models, cells and the corner's trim row. trim.spice sets row 0, so the corner's row is set again after it."""
    lines = [f"* {title}", *includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])]
    if kit_cells:
        lines += includes(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    lines += includes(root / "benches" / "trim.spice")
    lines.append(f".param trim = {os.environ['SIGNOFF_TRIM']}")
    return lines


def supply_lines():
    return ["vsupply vdd_pin 0 {vdd}", "lbond vdd_pin vdd_bond 1n", "rbond vdd_bond vdd 0.5", "xdecap vdd 0 decap"]


def circuit_deck():
    lines = corner_preamble("whole circuit, pulse bench", kit_cells=True)
    lines += includes(root / "netlist" / "pigeon_chirp.spice", root / "benches" / "harness.inc")
    return "\n".join(lines + [pulse_body(), ".end", ""])


def tosc_load_deck():
    lines = corner_preamble("input capacitance of the core on tosc")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vctrl vctrl_src 0 {vctrl_volts}",
        "rctrl vctrl_src vctrl 10k",
        "vtosc tosc 0 dc 0 ac 1",
        "xcore tosc vctrl drv vdd 0 core",
        "xfilter drv out 0 filter",
        "rload out 0 50",
        ".control",
        f"let load = vector({tosc_levels})",
        "let index = 0",
        f"while index < {tosc_levels}",
        f"  alter vtosc dc = {float(os.environ['SIGNOFF_VDD']) / (tosc_levels - 1):.6f} * index",
        "  ac lin 1 1g 1g",
        "  let load[index] = -imag(i(vtosc)) / (2 * pi * 1e9)",
        "  destroy",
        "  let index = index + 1",
        "end",
        "let tosc_load = mean(load)",
        "print tosc_load",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def glitch_deck(load):
    lines = corner_preamble("trigger input and glitch generator, tosc loaded by the core", kit_cells=True)
    lines += supply_lines() + [
        "vdrive vdd_drive 0 {vdd}",
        "xtrig trig trig_drive vdd_drive 0 sg13g2_buf_2",
        "vtrig trig_drive 0 pulse(0 {vdd} 3n 100p 100p 2.4n 100n)",
        "vd1 d1_src 0 {d1_level}",
        "rd1 d1_src d1 1k",
        "vd2 d2_src 0 {d2_level}",
        "rd2 d2_src d2 1k",
        "xtrigger trig trig_sharp vdd 0 trigger_input",
        "xglitch trig_sharp d1 d2 tosc vdd 0 glitch",
        "xcwtrig trig 0 cparasitic c=10f",
        "xcwsharp trig_sharp 0 cparasitic c=10f",
        "xcwtosc tosc 0 cparasitic c=25f",
        f"ccore tosc 0 {load:.6e}",
        ".tran 2p 6n",
        ".save v(tosc) v(trig) v(vdd)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let tosc = v(tosc)",
        "let trig = v(trig)",
        "let vddi = v(vdd)",
        "wrdata glitch.txt tosc trig vddi",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def core_deck(tosc_time, tosc, stop):
    points = "\n".join(f"+ {time:.6e} {value:.6e}" for time, value in zip(tosc_time, tosc))
    lines = corner_preamble("core with the glitch's tosc, drv into the filter and 50 ohm")
    lines += supply_lines() + [
        "vctrl vctrl_src 0 {vctrl_volts}",
        "rctrl vctrl_src vctrl 10k",
        "xcwctrl vctrl 0 cparasitic c=10f",
        "vtosc tosc 0 pwl(",
        points,
        "+ )",
        "xcore tosc vctrl drv vdd 0 core",
        "xcwdrv drv 0 cparasitic c=20f",
        "xfilter drv out 0 filter",
        "xcwout out 0 cparasitic c=30f",
        "cpad out 0 100f",
        "rload out 0 50",
        f".tran 2p {stop:.6e}",
        ".save v(out) v(drv) v(vdd) v(tosc) v(xcore.osc) v(xcore.en) v(xcore.n2) v(xcore.n1)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let out = v(out)",
        "let drv = v(drv)",
        "let vddi = v(vdd)",
        "let tosc = v(tosc)",
        "let osc = v(xcore.osc)",
        "let en = v(xcore.en)",
        "let n2 = v(xcore.n2)",
        "let n1 = v(xcore.n1)",
        "wrdata core.txt out drv vddi tosc osc en n2 n1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def filter_deck():
    lines = corner_preamble("filter from drv to out with pad and 50 ohm, and with the bond wire on out")
    lines += [
        "vdrv drv 0 dc 0 ac 1",
        "xfilter drv out 0 filter",
        "xcwout out 0 cparasitic c=30f",
        "cpad out 0 100f",
        "rload out 0 50",
        "xfilterb drv outb 0 filter",
        "xcwoutb outb 0 cparasitic c=30f",
        "cpadb outb 0 100f",
        "rloadb outb 0 50",
        f"xbond outb 0 inductor lval={bond_wire}",
        f".ac lin {round(ac_stop / ac_step)} {ac_step:.6e} {ac_stop:.6e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let h_re = real(v(out))",
        "let h_im = imag(v(out))",
        "let bond_re = real(v(outb))",
        "let bond_im = imag(v(outb))",
        "wrdata filter.txt h_re h_im bond_re bond_im",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_devices(*names):
    """Devices of the ring subcircuit as netlist/ring.spice gives them, so a replica keeps the ring's sizes."""
    text = (root / "netlist" / "ring.spice").read_text()
    body = re.search(r"(?ms)^\.subckt ring\b.*?^\.ends", text)
    devices = {}
    for line in body.group(0).splitlines() if body else []:
        fields = line.split(";")[0].split()
        if fields and fields[0].startswith("x"):
            devices[fields[0]] = " ".join(fields)
    missing = [name for name in names if name not in devices]
    if missing:
        raise MeasureError(f"netlist/ring.spice has no {', '.join(missing)} in its ring subcircuit")
    return [devices[name] for name in names]


def noise_deck(wire):
    """Stage two of the ring at its switching point, self-biased through rosc2 and loaded by stage three and the
    drawn wiring of n2, on the ring's own header subcircuit and replicas of its footers; a lone rppd beside it checks that the
    resistor model makes thermal noise."""
    lines = corner_preamble("noise of a ring stage at its switching point")
    lines += includes(root / "netlist" / "ring.spice")
    # ngspice refuses .noise under KLU
    lines += [
        ".options sparse",
        "vsupply vdd 0 {vdd}",
        "vtosc tosc 0 {vdd}",
        "vctrl vctrl_src 0 {vctrl_volts} ac 1",
        "rctrl vctrl_src vctrl 10k",
        "vvss vss 0 0",
        "xheader vctrl vr vdd vss ring_header",
        *ring_devices("xm4", "xrosc2", "xrosc3", "xstage2", "xstage3"),
        # both footers closed, so the release's footer takes tosc itself
        ring_devices("xm4r")[0].replace("tosc_late", "tosc"),
        ring_devices("xstage1")[0].replace("xstage1 osc n1", "xstage1 one_in one_out", 1),
        ring_devices("xrosc2")[0].replace("xrosc2 n1 n2", "xrone one_in one_out", 1),
        f"cwire n2 0 {wire:.6e}",
        "icheck 0 rcheck dc 1n ac 1",
        "xrcheck rcheck 0 0 rppd w=0.5u l=15u b=0",
        ".control",
        "op",
        "let switching_point_v = v(n2)",
        "let rppd_ohm = v(rcheck) / 1n",
        "print switching_point_v rppd_ohm",
        f"noise v(n2) vctrl dec 20 {noise_band[0]} {noise_band[1]}",
        "let stage_noise_v = onoise_total",
        "print stage_noise_v",
        "noise v(rcheck) icheck lin 1 1meg 1meg",
        "let rppd_noise = onoise_spectrum",
        "print rppd_noise",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# runs

def simulate(name, text, startup):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(startup)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu_seconds[name] = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    error = failure.search(log)
    if code or error:
        reason = error.group(0).strip() if error else f"exit code {code}"
        raise SimulationError(f"ngspice failed in the {name} run ({reason}), see {folder / 'run.log'}")
    return folder, log


def printed(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    return value


def read_table(path, scale, names):
    """A wrdata table whose scale is not time, with the same checks as a waveform."""
    path = Path(path)
    text = path.read_text(errors="replace") if path.is_file() else ""
    header = text.split("\n", 1)[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path} is missing or does not start with a header naming {scale} first")

    # the waveform reader wants time first, so it reads a renamed copy
    with tempfile.TemporaryDirectory() as scratch:
        renamed = Path(scratch) / path.name
        renamed.write_text(text.replace(scale, "time", 1))
        try:
            table = read(renamed, names)
        except MeasureError as error:
            raise MeasureError(str(error).replace(str(renamed), str(path))) from None
    return table.time, table


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def wiring_capacitance(netlist, net):
    """Extracted capacitance on a net of the core, to any other net."""
    body = re.search(r"(?ms)^\.subckt core\b.*?^\.ends", netlist)
    if not body:
        raise MeasureError("the netlist holds no core subcircuit")
    total = 0.0
    for line in body.group(0).split("\n"):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC" and net in fields[1:3]:
            total += spice_number(fields[3])
    return total


# block figures

def thinned(time, values, tolerance):
    """The fewest points, taken greedily, whose straight segments stay within tolerance of every sample."""
    kept, anchor = [0], 0
    for index in range(2, time.size):
        line = np.interp(time[anchor:index + 1], time[[anchor, index]], values[[anchor, index]])
        if np.abs(line - values[anchor:index + 1]).max() > tolerance:
            anchor = index - 1
            kept.append(anchor)
    kept.append(time.size - 1)
    return time[kept], values[kept]


def replay(time, tosc, rise, fall):
    """tosc from the glitch run, from tosc_lead before its rise to tosc_tail after its fall, shifted to start
    at zero."""
    start = rise - tosc_lead
    grid, values = resample(time, tosc, start, fall + tosc_tail, sample_step)

    # every pwl corner is a breakpoint that cuts ngspice's step, so the flat parts keep few of them
    grid, values = thinned(grid, values, replay_tolerance)
    return grid - start, values, start


def crossings(time, values, level):
    instants, _ = level_crossings(time, values, level)
    return instants


def slews(time, values, instants):
    slope = np.gradient(values, time)
    return np.abs(np.interp(instants, time, slope))


def transition_slews(waveform, supply, start, stop):
    """Slew of each ring node at each of its mid-supply crossings between start and stop."""
    rates = []
    for node in ("osc", "n1", "n2"):
        found = crossings(waveform.time, waveform[node], supply / 2)
        found = found[(found > start) & (found <= stop)]
        rates.append(slews(waveform.time, waveform[node], found))
    return np.concatenate(rates)


def accumulated_jitter(noise, rates):
    """rms time error after these transitions: each one adds the stage noise over its slew, independently."""
    return math.sqrt(float(np.sum((noise / rates) ** 2)))


def drv_edges(waveform, supply, rise, fall):
    pulses = [pulse for pulse in level_pulses(waveform.time, waveform["drv"], supply / 2, 0.05 * supply)
              if rise <= pulse[0] <= fall]
    if len(pulses) != 1:
        raise MeasureError(f"drv makes {len(pulses)} pulses through mid-supply in the core run, not one")
    return pulses[0]


def ring_figures(waveform, supply, rise, fall):
    falls = [low[0] for low in level_pulses(waveform.time, supply - waveform["osc"], supply / 2, 0.05 * supply)
             if rise <= low[0] <= fall]
    if len(falls) < 2:
        raise MeasureError(f"osc falls {len(falls)} times while tosc is high in the core run")
    return (falls[1] - falls[0]) / 6, falls[0] - rise


# model output

def transfer(frequency, table, real, imaginary):
    """H(f) from the ac run, with H(0) = 0 since c1 blocks dc."""
    return np.concatenate(([0.0], frequency)), np.concatenate(([0.0], table[real] + 1j * table[imaginary]))


def filtered(time, drv, response):
    """drv through H(f): drv sampled on a regular grid, held at its last value while out rings down."""
    _, samples = resample(time, drv, time[0], time[-1], sample_step)
    length = 1 << int(np.ceil(np.log2(samples.size + ringdown / sample_step)))
    padded = np.full(length, samples[-1])
    padded[:samples.size] = samples
    frequency = np.fft.rfftfreq(length, sample_step)
    grid_frequency, values = response
    if frequency[-1] > grid_frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the ac run stops at {grid_frequency[-1] / 1e9:g} GHz, under the sampling's "
                           f"{frequency[-1] / 1e9:g} GHz")
    gain = np.interp(frequency, grid_frequency, values.real) + 1j * np.interp(frequency, grid_frequency, values.imag)
    out = np.fft.irfft(np.fft.rfft(padded) * gain, length)
    return time[0] + sample_step * np.arange(length), out


def peak_to_peak(values):
    return float(values.max() - values.min())


def stretched(time, drv, middle, delay):
    """drv with the part after middle moved later by delay, so the pulse is that much wider."""
    late = np.interp(time - delay, time, drv)
    return np.where(time > middle, late, drv)


def energy_spectrum(time, out):
    frequency, transform = fourier_transform(time, out, time[0], time[-1], sample_step, spectrum_resolution)
    return frequency, np.abs(transform) ** 2


def window_centers():
    count = int(round((window_range[1] - window_range[0]) / window_hz)) + 1
    return window_range[0] + window_hz * np.arange(count)


def band_peak(centers, psd, band):
    inside = (centers >= band[0]) & (centers <= band[1])
    return float(psd[inside].max())


# main

def write_csv(path, names, columns):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(names)
        writer.writerows(zip(*columns))


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TRIM", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                 "SPICE_USERINIT_DIR", "PDK_ROOT"):
        if name not in os.environ:
            sys.exit(f"pulse_model.py: {name} is not set; run it as a command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    try:
        startup = spice_init()
        wire = wiring_capacitance(netlist, "n2")

        def blocks():
            _, log = simulate("tosc_load", tosc_load_deck(), startup)
            load = printed(log, "tosc_load")
            run, _ = simulate("glitch", glitch_deck(load), startup)
            glitch = read(run / "glitch.txt", ["tosc", "trig", "vddi"])
            supply = float(np.median(glitch["vddi"]))
            rise, fall = enable_window(glitch.time, glitch["tosc"], supply)
            replay_time, replay_tosc, shift = replay(glitch.time, glitch["tosc"], rise, fall)
            stop = replay_time[-1]
            run, _ = simulate("core", core_deck(replay_time, replay_tosc, stop), startup)
            core = read(run / "core.txt", core_columns)
            core.require(stop - sample_step, "the replayed tosc")
            return load, fall - rise, shift, core

        def small_signal():
            run, _ = simulate("filter", filter_deck(), startup)
            frequency, table = read_table(run / "filter.txt", "frequency", filter_columns)
            _, log = simulate("noise", noise_deck(wire), startup)
            noise = {name: printed(log, name) for name in ("stage_noise_v", "rppd_noise", "rppd_ohm",
                                                           "switching_point_v")}
            return frequency, table, noise

        # at most three ngspice runs at once, each on one thread
        with ThreadPoolExecutor(3) as pool:
            circuit_job = pool.submit(simulate, "circuit", circuit_deck(), startup)
            block_job = pool.submit(blocks)
            signal_job = pool.submit(small_signal)
            load, tosc_width, shift, core = block_job.result()
            frequency, table, noise = signal_job.result()
            circuit_run, _ = circuit_job.result()

        # circuit's own burst
        with np.errstate(all="ignore"):
            circuit = read(circuit_run / "pulse.txt", measure_pulse.columns)
            circuit_figures = dict(measure_pulse.measure(circuit))

        # ring and drv from the core run
        supply = float(np.median(core["vddi"]))
        rise, fall = enable_window(core.time, core["tosc"], supply)
        stage_delay, ring_start = ring_figures(core, supply, rise, fall)
        drv_rise, drv_fall = drv_edges(core, supply, rise, fall)

        # jitter, an estimate: ngspice has no periodic noise analysis and its devices make no noise in a
        # transient, so the stage's noise at its switching point stands for the noise at each crossing
        stage_noise = noise["stage_noise_v"]
        rise_rates = transition_slews(core, supply, rise, drv_rise)
        fall_rates = transition_slews(core, supply, rise, drv_fall)
        rise_jitter = accumulated_jitter(stage_noise, rise_rates)
        fall_jitter = accumulated_jitter(stage_noise, fall_rates)
        jitter = math.sqrt((rise_jitter ** 2 + fall_jitter ** 2) / 2)
        width_jitter = math.sqrt(max(fall_jitter ** 2 - rise_jitter ** 2, 0.0))

        # rppd thermal noise against 4 k T R
        thermal = math.sqrt(4 * boltzmann * temperature * noise["rppd_ohm"])
        rppd_ratio = noise["rppd_noise"] / thermal
        if abs(rppd_ratio - 1) > rppd_noise_tolerance:
            raise MeasureError(f"the rppd check resistor makes {noise['rppd_noise']:.3e} V/rtHz of noise against "
                               f"{thermal:.3e} for 4 k T R, so the stage noise misses its resistors")

        # model out: drv through H(f)
        response = transfer(frequency, table, "h_re", "h_im")
        magnitude = np.abs(response[1][1:])
        filter_peak = frequency[np.argmax(magnitude)]
        bonded = transfer(frequency, table, "bond_re", "bond_im")
        time = core.time + shift
        model_time, model_out = filtered(time, core["drv"], response)
        _, bonded_out = filtered(time, core["drv"], bonded)
        model_vpp = peak_to_peak(model_out)
        circuit_vpp = circuit_figures["vpp_mv"] / 1e3
        vpp_error = abs(model_vpp - circuit_vpp) / circuit_vpp

        # amplitude error from the width jitter
        middle = (drv_rise + drv_fall) / 2 + shift
        _, wider = filtered(time, stretched(time, core["drv"], middle, width_step), response)
        sensitivity = (peak_to_peak(wider) - model_vpp) / width_step
        amplitude_error = abs(sensitivity) * width_jitter / model_vpp

        # psd of the prbs train in 1 MHz windows
        sequence = prbs(prbs_order)
        centers = window_centers()
        psd = power_dbm(train_window_power(*energy_spectrum(model_time, model_out), sequence, train_rate, centers,
                                           window_hz, jitter))
        psd_bonded = power_dbm(train_window_power(*energy_spectrum(model_time, bonded_out), sequence, train_rate,
                                                  centers, window_hz, jitter))
        figures = [
            ("tosc_load_ff", load * 1e15),
            ("tosc_width_ps", tosc_width * 1e12),
            ("stage_delay_ps", stage_delay * 1e12),
            ("ring_start_ps", ring_start * 1e12),
            ("drv_width_ps", (drv_fall - drv_rise) * 1e12),
            ("filter_peak_ghz", filter_peak / 1e9),
            ("stage_noise_uv", stage_noise * 1e6),
            ("rppd_noise_ratio", rppd_ratio),
            ("jitter_rms_ps", jitter * 1e12),
            ("width_jitter_ps", width_jitter * 1e12),
            ("amplitude_error_pct", amplitude_error * 100),
            ("model_vpp_mv", model_vpp * 1e3),
            ("circuit_vpp_mv", circuit_vpp * 1e3),
            ("vpp_error_pct", vpp_error * 100),
            ("psd_peak_dbm_mhz", band_peak(centers, psd, psd_band)),
            ("psd_gps_dbm_mhz", band_peak(centers, psd_bonded, gps_band)),
        ]
        broken = [name for name, value in figures if not np.isfinite(value)]
        if broken:
            raise MeasureError(f"{', '.join(broken)} not a finite number")
    except (SimulationError, MeasureError) as error:
        sys.exit(f"pulse_model.py: {error}")

    # tables for the datasheet's plots
    write_csv(folder / "model_psd.csv", ["frequency_ghz", "psd_dbm_mhz", "psd_bond_wire_dbm_mhz"],
              [centers / 1e9, psd, psd_bonded])
    write_csv(folder / "model_filter.csv", ["frequency_ghz", "response_db"],
              [frequency / 1e9, 20 * np.log10(np.maximum(magnitude, 1e-12))])
    write_csv(folder / "model_out.csv", ["time_ns", "out_mv", "out_bond_wire_mv"],
              [model_time * 1e9, model_out * 1e3, bonded_out * 1e3])

    print("note: the jitter is an estimate from .noise at a ring stage's switching point; ngspice has no periodic "
          "noise analysis and its devices are silent in a transient", file=sys.stderr)
    runs = ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu_seconds.items())
    print(f"note: ngspice CPU seconds, {sum(cpu_seconds.values()):.1f} in all: {runs}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
