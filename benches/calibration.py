#!/usr/bin/env python3
"""Calibration bench: the whole DUBLA circuit with its search logic, then an AC run of every code."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dubla import rf  # noqa: E402
from dubla.spiceio import DataError, read_wrdata  # noqa: E402

F_TONE = 1.9e9
TONE_DBM = -25.0
CLOCK_HZ = 82.944e6
STOP_US = 2.2
AFTER_DONE_US = 0.15
MAX_STEP = 30e-12
SETTLE_BAND = 0.05

# differential IP from a 100 ohm source; single-ended variant from 50 ohm through the balun
SOURCE_OHM = {"diff": 100.0, "se": 50.0}


class BenchError(Exception):
    pass


def environment():
    try:
        env = {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "lscale": float(os.environ.get("SIGNOFF_LSCALE", "1.0")),
            "ramp_us": float(os.environ.get("DUBLA_RAMP_US", "0.2")),
            "variant": os.environ.get("DUBLA_VARIANT", "diff"),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    if env["variant"] not in SOURCE_OHM:
        raise BenchError(f"DUBLA_VARIANT is {env['variant']}, not one of {' '.join(SOURCE_OHM)}")
    return env


def includes(env):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    names = ["spice/coils.spice", "spice/dubla.spice", "spice/search_logic.spice", "benches/board.spice"]
    if env["variant"] == "se":
        names += ["spice/balun.spice", "spice/dubla_se.spice"]
    for name in names:
        path = ROOT / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def tone_amplitude(variant):
    """Peak EMF of the tone for TONE_DBM available from the variant's source."""
    power = 1e-3 * 10 ** (TONE_DBM / 10)
    return np.sqrt(8 * power * SOURCE_OHM[variant])


def transient_source(env, amplitude):
    """Tone source, board parts and the IP instance of the transient."""
    lscale = env["lscale"]
    if env["variant"] == "se":
        return f"""* tone from the 50 ohm source into the balun; the secondary returns through the board's Lg
vrf src 0 sin(0 {amplitude} {F_TONE} 0 0 0)
rs src rf 50
xlgp lgp_out rfp board_lg lg={{lg_se}}
xlgn lgn_out rfn board_lg lg={{lg_se}}
xmixer outp outn mixer_load

xdut rf lgp_out lgn_out rfp rfn outp outn clk rst_n vdd vss vss vss vss vss vss done code0 code1 code2 code3
+ vdd vss dubla_se lscale={lscale}"""
    half = amplitude / 2
    return f"""* tone from the 100 ohm source through the board's Lg
vrfp srcp 0 sin(0 {half} {F_TONE} 0 0 0)
vrfn srcn 0 sin(0 {half} {F_TONE} 0 0 180)
rsp srcp lgp 50
rsn srcn lgn 50
xlgp lgp rfp board_lg
xlgn lgn rfn board_lg
xmixer outp outn mixer_load

xdut rfp rfn outp outn clk rst_n vdd vss vss vss vss vss vss done code0 code1 code2 code3 vdd vss dubla
+ lscale={lscale}"""


def transient_deck(env):
    ramp = env["ramp_us"] * 1e-6
    period = 1 / CLOCK_HZ
    stop = STOP_US * 1e-6 + ramp - 0.2e-6
    prefix = SE_PREFIX if env["variant"] == "se" else "xdut"
    return f"""* DUBLA calibration transient
{includes(env)}

* supply ramp from zero; the host releases rst_n once vdd is final, holds en at the supply
* and override, code_in and recal low
* The clock runs from the start, because the logic's flops take their asynchronous reset
* only on an edge in simulation, and the clock edges during reset stand in for that.
vsup vdd 0 pwl(0 0 {ramp} {env['vdd']})
vgnd vss 0 0
vrst rst_n 0 pwl(0 0 {ramp} 0 {ramp + 100e-12} {env['vdd']})
vclk clk 0 pulse(0 {env['vdd']} {period / 2} 100p 100p {period / 2 - 100e-12} {period})

{transient_source(env, tone_amplitude(env['variant']))}

* KLU solves this circuit's matrix about 14% faster than the default solver, with the same result
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {saves(prefix)}

* The run stops {AFTER_DONE_US} us after done, which leaves enough to average the power: the
* rest of the fixed window would only repeat the held code.
stop when v(done) > {0.75 * env['vdd']}
tran 10p {stop} 0 {MAX_STEP} uic
let stopped = time[length(time) - 1]
if stopped < {stop - 1e-9}
  let resume_to = stopped + {AFTER_DONE_US * 1e-6}
  delete all
  stop when time > $&resume_to
  resume
end
wrdata transient.dat {saves(prefix)}
echo "transient written"
.endc
.end
"""


def saves(prefix):
    return " ".join(["v(done)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
                    + [f"v({prefix}.{net})" for net in ANALOG_NETS] + ["i(vsup)"]
                    + [f"l.{prefix}.xanalog.{coil}.l1#branch" for coil in ("xlsp", "xlsn")])


# the differential IP inside the variant's top level
SE_PREFIX = "xdut.xdubla"

ANALOG_NETS = ["bias_ok", "strobe", "trk1", "trk2", "xanalog.vdet", "xanalog.xcmp.hold1", "xanalog.xcmp.hold2"]


def ac_source(env):
    """1 V EMF behind the variant's source, board parts and the analog part of the IP."""
    lscale = env["lscale"]
    if env["variant"] == "se":
        return f"""* 1 V EMF behind 50 ohm into the balun
vrf src 0 dc 0 ac 1
rs src rf 50
xlgp lgp_out rfp board_lg lg={{lg_se}}
xlgn lgn_out rfn board_lg lg={{lg_se}}
xmixer outp outn mixer_load

xdut rf lgp_out lgn_out rfp rfn outp outn b0 b1 b2 b3 det_en trk1 trk2 swap strobe cmp bias_ok vdd vdd vdd vss
+ dubla_se_analog lscale={lscale}"""
    return f"""* 1 V differential EMF behind 100 ohm
vrfp srcp 0 dc 0 ac 0.5
vrfn srcn 0 dc 0 ac 0.5 180
rsp srcp lgp 50
rsn srcn lgn 50
xlgp lgp rfp board_lg
xlgn lgn rfn board_lg
xmixer outp outn mixer_load

xdut rfp rfn outp outn b0 b1 b2 b3 det_en trk1 trk2 swap strobe cmp bias_ok vdd vdd vdd vss dubla_analog
+ lscale={lscale}"""


def ac_deck(env):
    sources = "\n".join(f"vb{bit} b{bit} 0 0" for bit in range(4))
    loop = []
    for code in range(16):
        for bit in range(4):
            level = env["vdd"] if code >> bit & 1 else 0
            loop.append(f"alter vb{bit} dc = {level}")
        loop.append(f"ac lin 3 {F_TONE * 0.999} {F_TONE * 1.001}")
        loop.append("let gain = v(outp) - v(outn)")
        loop.append(f"wrdata ac_code{code}.dat gain")
    body = "\n".join(loop)
    return f"""* DUBLA receive gain at every code
{includes(env)}

vsup vdd 0 {env['vdd']}
vgnd vss 0 0
{sources}
vdet det_en 0 0
vtrk1 trk1 0 0
vtrk2 trk2 0 0
vswap swap 0 0
vstrobe strobe 0 0

{ac_source(env)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{body}
echo "ac written"
.endc
.end
"""


REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 50e-12


def cosim_reversals(text):
    """Backsteps of the analog solver behind the Icarus engine, which must stay tiny.

    A rejected analog step that the co-simulated logic has already passed is reported as a
    time reversal. The logic then sees its inputs up to that backstep late, which is harmless
    while the backstep is far shorter than the inputs' edges and the clock's period.
    """
    steps = []
    for line in text.splitlines():
        match = REVERSAL.match(line.strip())
        if match:
            steps.append(float(match.group(1)) - float(match.group(2)))
    return steps


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    steps = cosim_reversals(text)
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) and not REVERSAL.match(line.strip())]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}; see {log}")
    if steps and max(steps) > REVERSAL_LIMIT:
        raise BenchError(f"the analog solver stepped {max(steps) * 1e12:.1f} ps behind the logic; see {log}")
    if f"{name.split('_')[0]} written" not in text:
        raise BenchError(f"{deck} stopped before its output was written; see {log}")
    return steps


def first_rise(time, wave, level, after=0.0):
    above = np.nonzero((wave > level) & (time >= after))[0]
    if above.size == 0:
        return None
    return float(time[above[0]])


def smoothed(time, wave, window):
    """Mean over the window that ends at each point, on a uniform grid."""
    grid = np.arange(time[0], time[-1], window / 20)
    values = np.interp(grid, time, wave)
    kernel = np.ones(20) / 20
    return grid[19:], np.convolve(values, kernel, mode="valid")


def settle_time(time, wave, final, band):
    outside = np.nonzero(np.abs(wave - final) > band * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1])


TRANSIENT_VECTORS = ["time", "v(done)", "v(xdut.bias_ok)", "v(xdut.strobe)", "v(xdut.trk1)", "v(xdut.trk2)",
                     "v(xdut.xanalog.vdet)", "v(xdut.xanalog.xcmp.hold1)", "v(xdut.xanalog.xcmp.hold2)", "i(vsup)",
                     "l.xdut.xanalog.xlsp.l1#branch", "l.xdut.xanalog.xlsn.l1#branch"]


def evaluate_transient(env, data):
    missing = [name for name in TRANSIENT_VECTORS + [f"v(code{bit})" for bit in range(4)] if name not in data]
    if missing:
        raise BenchError(f"the transient file lacks {' '.join(missing)}")
    vdd = env["vdd"]
    time = data["time"]
    ramp = env["ramp_us"] * 1e-6

    done_at = first_rise(time, data["v(done)"], vdd / 2, after=ramp)
    if done_at is None:
        raise BenchError("done never rose: the search did not finish")
    bias_ok_at = first_rise(time, data["v(xdut.bias_ok)"], vdd / 2)
    if bias_ok_at is None:
        raise BenchError("bias_ok never rose")

    last = time > time[-1] - 20e-9
    bits = [float(np.mean(data[f"v(code{bit})"][last])) for bit in range(4)]
    if any(0.1 * vdd < level < 0.9 * vdd for level in bits):
        raise BenchError(f"code bits are not at a logic level at the end: {bits}")
    code = sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)

    # the degeneration coils carry the input pair's current and none of the bank's switching
    core = data["l.xdut.xanalog.xlsp.l1#branch"] + data["l.xdut.xanalog.xlsn.l1#branch"]
    grid, core_mean = smoothed(time, np.abs(core), 20 / F_TONE)
    final = float(np.mean(core_mean[grid > grid[-1] - 100e-9]))
    settled_at = settle_time(grid, core_mean, final, SETTLE_BAND)
    if settled_at is None or final <= 0:
        raise BenchError("the core current never settled within 5% of its final value")

    after = time > done_at + 50e-9
    if np.count_nonzero(after) < 10:
        raise BenchError("too little of the run is left after done to average the power")
    supply = -data["i(vsup)"][after]
    power_mw = float(np.trapezoid(supply, time[after]) / (time[after][-1] - time[after][0]) * vdd * 1e3)

    # both hold capacitors at the end of the bias wait, where the first track of a neighbour starts
    if first_rise(time, data["v(xdut.strobe)"], vdd / 2, after=bias_ok_at) is None:
        raise BenchError("the comparator was never strobed")
    tracking = (data["v(xdut.trk1)"] > vdd / 2) & (data["v(xdut.trk2)"] > vdd / 2) & (time > bias_ok_at)
    if not np.any(tracking):
        raise BenchError("the two hold capacitors were never tracked together")
    wait_end = float(time[np.nonzero(tracking)[0][-1]])

    def level_before(name, moment):
        window = (time > moment - 2e-9) & (time < moment - 0.2e-9)
        return float(np.mean(data[name][window]))

    hold1 = level_before("v(xdut.xanalog.xcmp.hold1)", wait_end)
    hold2 = level_before("v(xdut.xanalog.xcmp.hold2)", wait_end)

    # how far the detector level still moved over the last search step's length of the wait, with
    # code 8 on the bank all along; a level still moving then favours every code tracked later
    step = 6 / CLOCK_HZ
    drift = level_before("v(xdut.xanalog.vdet)", wait_end) - level_before("v(xdut.xanalog.vdet)", wait_end - step)

    return {
        "final_code": code,
        "done_us": (done_at - ramp) * 1e6,
        "bias_ok_us": (bias_ok_at - ramp) * 1e6,
        "settle_us": (settled_at - ramp) * 1e6,
        "search_us": (done_at - settled_at) * 1e6,
        "core_ma": final * 1e3,
        "power_mw": power_mw,
        "wait_end_us": (wait_end - ramp) * 1e6,
        "hold1_v": hold1,
        "hold2_v": hold2,
        "hold_diff_mv": (hold1 - hold2) * 1e3,
        "wait_drift_mv": drift * 1e3,
    }


def evaluate_ac(folder):
    gains = {}
    for code in range(16):
        data = read_wrdata(folder / f"ac_code{code}.dat")
        if "gain" not in data:
            raise BenchError(f"ac_code{code}.dat has no gain vector")
        gains[code] = float(rf.gain_db(rf.at_frequency(data["frequency"], data["gain"], F_TONE)))
    return gains


def main():
    env = environment()
    folder = env["folder"]
    vvp = ROOT / "build/rtl/tune_fsm.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing: run make rtl")
    link = folder / "tune_fsm.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)
    # same ngspice dialect as signoff's own decks: the kit's models want hsa
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")

    steps = run_ngspice(folder, "transient_run", transient_deck(env))
    data = read_wrdata(folder / "transient.dat")
    if env["variant"] == "se":
        data = {name.replace(SE_PREFIX + ".", "xdut."): wave for name, wave in data.items()}
    transient = evaluate_transient(env, data)
    transient["cosim_backsteps"] = len(steps)
    transient["cosim_backstep_ps"] = max(steps, default=0.0) * 1e12
    run_ngspice(folder, "ac_run", ac_deck(env))
    gains = evaluate_ac(folder)

    best_code = max(gains, key=gains.get)
    best_gain = gains[best_code]
    final_gain = gains[transient["final_code"]]
    figures = dict(transient)
    figures.update({
        "best_code": best_code,
        "gain_db": final_gain,
        "best_gain_db": best_gain,
        "loss_db": best_gain - final_gain,
        "mid_loss_db": best_gain - gains[8],
    })
    report(gains, figures)
    return 0


def report(gains, figures):
    """Gain of every code, then the figures with the CPU time of every simulation run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for code in range(16):
        print(f"code {code:2d}: {gains[code]:.3f} dB")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, DataError) as error:
        print(f"calibration error: {error}", file=sys.stderr)
        sys.exit(1)
