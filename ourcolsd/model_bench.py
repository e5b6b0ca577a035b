# ----------------------------------------------------------------------------
# model_bench.py  --  model parameters from block runs, then INL
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import inl

ROOT = Path(__file__).resolve().parent.parent

CYCLES = 1024
VREFP, VREFN, VCM = 1.10, 0.20, 0.70
VR = VREFP - VREFN
LSB = VR / CYCLES
RESET_LEVEL = 1.05
SPAN = 0.8

# INL grid: 21 clusters across 0 to 0.8 V, each 10 points an eighth of an
# LSB apart, so every cluster brackets at least one transition
CLUSTERS = 21
POINTS = 10
STEP = LSB / 8

SPICE_MINUTES = 10
ICARUS_MINUTES = 10

SOURCES = [
    "model/inl_tb.sv", "model/channel_model.sv", "rtl/column_logic.sv",
    "rtl/phase_gen.sv", "rtl/phase_delay.sv", "tb/cell_models.sv",
]


class BenchError(Exception):
    pass


# ============================================================================
# Block decks
# ============================================================================

def subcircuit(path, name):
    """The text of .subckt NAME ... .ends from a netlist."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in {path}")
    return match.group(0)


BLOCKS_DECK = """\
model bench: OTA gain, offset and clip, capacitor ratios
.include {header}
.include {netlist}

* ============================================================================
* OTA in the phi2 load, output held by a slow servo (as the ota_gain bench)
* ============================================================================
vdda      vdda       0          {{vdd}}
vcm       vcm        0          0.70
xbias     vdda       0          ibota      ibcmp      bias
vibcmp    ibcmp      0          {{vdd-0.7}}
xota      vdda       0          vcm        inn        out        ibota      ota
cf        out        vg_load    2p
cvg       vg_load    0          1.3p
rvg       vg_load    vcm        1e12
cout      out        0          0.16p
vlevel    level      0          0.70
bservo    servo      0          v = 0.7 + 100*(v(out) - v(level))
rservo    servo      inn        1e12
cservo    inn        drive      1
vdrive    drive      0          dc 0 ac 1

* Open loop copy for the output clip
xbias2    vdda       0          ibclip     ibcmp2     bias
vibcmp2   ibcmp2     0          {{vdd-0.7}}
xclip     vdda       0          vcm        inclip     outclip    ibclip     ota
vinclip   inclip     0          0.70

* ============================================================================
* Capacitor array, one bottom plate driven a copy (as the intcap bench)
* ============================================================================
vsb1 sb1 0 {{vdd/2}} ac 1
vst1 st1 0 {{vdd/2}}
vrb1 rb1 0 {{vdd/2}}
vrt1 rt1 0 {{vdd/2}}
vfa1 fa1 0 {{vdd/2}}
vfb1 fb1 0 {{vdd/2}}
xcs  sb1 st1 rb1 rt1 fa1 fb1 0 intcap
vsb2 sb2 0 {{vdd/2}}
vst2 st2 0 {{vdd/2}}
vrb2 rb2 0 {{vdd/2}} ac 1
vrt2 rt2 0 {{vdd/2}}
vfa2 fa2 0 {{vdd/2}}
vfb2 fb2 0 {{vdd/2}}
xcr  sb2 st2 rb2 rt2 fa2 fb2 0 intcap
vsb3 sb3 0 {{vdd/2}}
vst3 st3 0 {{vdd/2}}
vrb3 rb3 0 {{vdd/2}}
vrt3 rt3 0 {{vdd/2}}
vfa3 fa3 0 {{vdd/2}} ac 1
vfb3 fb3 0 {{vdd/2}}
xcf  sb3 st3 rb3 rt3 fa3 fb3 0 intcap

.control
set num_threads=1
set noaskquit
set valid = 1
set gain_least = 1000
set gain_low = 0
set gain_mid = 0
set gain_high = 0

* gain over the swing plus 15 mV each side
foreach level 0.46 0.475 0.55 0.625 0.70 0.775 0.85 0.925 0.94
  destroy all
  alter vlevel dc = $level
  op
  let level_error = abs(v(out) - $level)
  if level_error > 0.005
    echo "servo missed $level V by $&level_error V"
    set valid = 0
  end
  if $level = 0.70
    let offset = v(inn) - v(vcm)
    set offset_v = $&offset
  end
  ac lin 1 10 10
  let gain_here = db(v(out)/v(inn))
  if gain_here < 1
    echo "no gain measured at $level V"
    set valid = 0
  end
  echo "gain at $level V: $&gain_here dB"
  if gain_here < $gain_least
    set gain_least = $&gain_here
  end
  if $level = 0.46
    set gain_low = $&gain_here
  end
  if $level = 0.70
    set gain_mid = $&gain_here
  end
  if $level = 0.94
    set gain_high = $&gain_here
  end
end

* output clip, open loop
destroy all
dc vinclip 0.60 0.80 0.002
let low  = vecmin(v(outclip))
let high = vecmax(v(outclip))
set out_low = $&low
set out_high = $&high

* capacitor ratios from plate currents at 1 MHz
destroy all
ac lin 1 1meg 1meg
let w  = 2*pi*1e6
let cs = mag(i(vst1))/w
let cr = mag(i(vrt2))/w
let cf = mag(i(vfb3))/w
if cs < 1e-13 or cr < 1e-13 or cf < 1e-13
  echo "no plate current measured"
  set valid = 0
end
let a_ratio = cs/cf
let cr_cs = cr/cs

if $valid = 1
  echo "gain_least_db = $gain_least"
  echo "gain_db = $gain_mid"
  echo "gain_low_db = $gain_low"
  echo "gain_high_db = $gain_high"
  echo "offset_v = $offset_v"
  echo "out_low = $out_low"
  echo "out_high = $out_high"
  echo "a_ratio = $&a_ratio"
  echo "cr_cs = $&cr_cs"
end
.endc

.end
"""

# Two phi2 steps of a Vr at a 1 MHz clock: up from V = 0 with COL at
# VREFP and a decision of 0, then down with COL at VREFN and a decision
# of 1, which brings V back to 0
SETTLING_DECK = """\
model bench: integrator phi2 steps of a Vr, both directions
.include {header}
.include {netlist}

{channel_analog}

.param fclk  = 1e6
.param tcyc  = {{1/fclk}}
.param twarm = 3u
.param tseq  = 2n
.param tedge = 1n
.param tdown = {{twarm+2*tcyc}}

VDDA  vdda  0 {{vdd}}
VDDD  vddd  0 {{vdd}}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VCOL  col_s  0 PWL(0 1.10 {{tdown}} 1.10 {{tdown+tedge}} 0.20)
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50
RCOL  col_s  col   1k

VCLK  clk_s 0 PULSE(0 {{vdd}} {{twarm}} {{tedge}} {{tedge}} {{tcyc/2-tedge}} {{tcyc}})
VCLR  clr_s 0 PWL(0 {{vdd}} {{twarm+tcyc+tseq}} {{vdd}} {{twarm+tcyc+tseq+tedge}} 0)
VRST  rst_s 0 PWL(0 {{vdd}} {{twarm+tcyc+tseq}} {{vdd}} {{twarm+tcyc+tseq+tedge}} 0)
VEN   en_s  0 PWL(0 0 {{twarm+tcyc+tseq}} 0 {{twarm+tcyc+tseq+tedge}} {{vdd}})
VCMP  cmp_s 0 PWL(0 0 {{tdown}} 0 {{tdown+tedge}} {{vdd}})
RCLK  clk_s clk 1k
RCLR  clr_s clr 1k
RRST  rst_s rst 1k
REN   en_s  en  1k
RCMP  cmp_s cmp 1k

XAN  vdda vddd 0 col vrefp vrefn vcm vg vg out phi1 phi1e phi2 phi2e strobe en dacp dacn rst 0
+    cmpq cmpqb channel_analog
XPG  vddd 0 clk phi1 phi1e phi2 phi2e strobe phase_gen
XFR  vddd 0 clr en cmp phi1 phi2 dec dacp dacn clearb countb column_front

.save v(out) v(phi2) v(vddd)
.tran 1n {{twarm+2.97*tcyc}}

.control
set num_threads=1
run
let half = 0.5*mean(v(vddd))
set valid = 1
{steps}
if $valid = 1
  echo "settle_up_ns = $settle_up"
  echo "tail_up_ns = $tail_up"
  echo "step_up_v = $size_up"
  echo "settle_down_ns = $settle_down"
  echo "tail_down_ns = $tail_down"
  echo "step_down_v = $size_down"
end
.endc

.end
"""

# one phi2 step: up in the first enabled cycle, down in the next
STEP_CONTROL = """\
* {name} step; a failed measure keeps its old value, so each starts at 0
let t_phi2 = 0
let t_1 = 0
let t_01 = 0
meas tran t_phi2 when v(phi2)=half rise=1 from={start}
meas tran v_before find v(out) at={before}
meas tran v_final find v(out) at={final}
let size = abs(v_final - v_before)
let err = abs(v(out) - v_final)
let band_1 = 1e-2*size
let band_01 = 1e-3*size
meas tran t_1 when err=band_1 cross=last from={before} to={end}
meas tran t_01 when err=band_01 cross=last from={before} to={end}
if size < 0.1
  echo "no {name} step: $&size V"
  set valid = 0
end
if t_phi2 = 0 or t_1 = 0 or t_01 = 0
  echo "{name} step: a time was not measured"
  set valid = 0
end
let settle = 1e9*(t_01 - t_phi2)
let tail = 1e9*(t_01 - t_1)
let step_v = v_final - v_before
set settle_{name} = $&settle
set tail_{name} = $&tail
set size_{name} = $&step_v
"""


def step_control(name, start):
    return STEP_CONTROL.format(
        name=name, start=f"{start:.4g}", before=f"{start + 0.25e-6:.4g}",
        final=f"{start + 0.75e-6:.4g}", end=f"{start + 0.79e-6:.4g}")


BLOCK_FIGURES = [
    "gain_least_db", "gain_db", "gain_low_db", "gain_high_db", "offset_v", "out_low", "out_high",
    "a_ratio", "cr_cs",
]
SETTLING_FIGURES = [
    "settle_up_ns", "tail_up_ns", "step_up_v", "settle_down_ns", "tail_down_ns", "step_down_v",
]


def run_ngspice(folder, name, text, figures):
    """Run one deck; its figures, or BenchError on a failed run or a missing figure."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, timeout=60 * SPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {SPICE_MINUTES} minutes") from None
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    return read_figures(text, figures, f"{name} ({log})")


def read_figures(text, figures, where):
    """{name: value} of 'name = number' lines; each must appear once, finite."""
    values = {}
    for name in figures:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{where}: {name} = {found[0]!r} is no number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} = {value}")
        values[name] = value
    return values


# ============================================================================
# Settling as slew and an exponential tail
# ============================================================================

def settle_time(step, slew, tau, band=1e-3):
    """Time to within band of a step: slew until the error is slew tau, then exponential."""
    linear = slew * tau
    if step <= linear:
        return tau * math.log(1 / band)
    return (step - linear) / slew + tau * math.log(linear / (band * step))


def settling_parameters(step, settle_ns, tail_ns):
    """(tau in ns, slew in V/us) that give the measured settling time of a step.

    The tail from 1% to 0.1% sets tau; the slew rate is then found so that
    the model settles to 0.1% exactly when the circuit did. Where the tail's
    tau alone is already too slow, the settling is taken as one exponential.
    """
    step = abs(step)
    if step <= 0 or settle_ns <= 0 or tail_ns <= 0:
        raise BenchError(f"settling figures must be positive: {step}, {settle_ns}, {tail_ns}")
    tau = tail_ns / math.log(10)
    if settle_time(step, step / tau, tau) >= settle_ns:
        tau = settle_ns / math.log(1000)
        return tau, 10 * step / tau * 1e3
    low, high = 1e-6, step / tau
    for _ in range(100):
        middle = math.sqrt(low * high)
        if settle_time(step, middle, tau) > settle_ns:
            low = middle
        else:
            high = middle
    return tau, high * 1e3


def step_offset(up, down, cr_cs):
    """(c, a) from the two settled steps, up = a Vr + c and down = -Cr/Cs a Vr + c.

    c holds the OTA's offset and the switches' charge, and a the plates'
    parasitics and the OTA's gain, as the integrator shows them.
    """
    if not up > 0 > down:
        raise BenchError(f"steps must rise, then fall: {up} and {down} V")
    a_step = (up - down) / ((1 + cr_cs) * VR)
    return up - a_step * VR, a_step


# ============================================================================
# Model over the INL grid
# ============================================================================

def grid():
    """Clusters of input differences across 0 to 0.8 V."""
    width = (POINTS - 1) * STEP
    clusters = []
    for index in range(CLUSTERS):
        centre = SPAN * index / (CLUSTERS - 1)
        start = min(max(centre - width / 2, 0.0), SPAN - width)
        clusters.append([start + point * STEP for point in range(POINTS)])
    return clusters


def run_model(folder, parameters, clusters, cycles=CYCLES, reset_level=RESET_LEVEL):
    """Counts of the model and column logic at each input, by cluster."""
    inputs = [level for cluster in clusters for level in cluster]
    (folder / "inputs.txt").write_text("".join(f"{level:.9f}\n" for level in inputs))
    binary = folder / "inl_tb.vvp"
    overrides = [f"-Pinl_tb.{name}={value:.9g}" for name, value in parameters.items()]
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), "-s", "inl_tb",
         f"-Pinl_tb.cycles={cycles}", f"-Pinl_tb.reset_level={reset_level:.9g}", *overrides,
         *[str(ROOT / source) for source in SOURCES]],
        capture_output=True, text=True)
    if compile_.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_.stderr.strip()}")
    try:
        result = subprocess.run(
            ["vvp", "-n", str(binary), f"+inputs={folder / 'inputs.txt'}",
             f"+counts={folder / 'counts.txt'}"],
            capture_output=True, text=True, timeout=60 * ICARUS_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {ICARUS_MINUTES} minutes") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "conversions = " not in result.stdout:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    rows = inl.read_counts(folder / "counts.txt", len(inputs))
    grouped, index = [], 0
    for cluster in clusters:
        grouped.append([(level, count) for level, count, _ in rows[index:index + len(cluster)]])
        index += len(cluster)
    return grouped


# ============================================================================
# Bench
# ============================================================================

def write_curve(path, found):
    """INL against both lines at each transition, for the datasheet's plot."""
    endpoint, _, _ = inl.curve(found, "endpoint")
    best, _, _ = inl.curve(found, "best")
    rows = ["code,transition_v,inl_endpoint_lsb,inl_bestfit_lsb"]
    for (code, level, error), (_, _, error_best) in zip(endpoint, best):
        rows.append(f"{code},{level:.9f},{error:.5f},{error_best:.5f}")
    path.write_text("\n".join(rows) + "\n")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


@dataclasses.dataclass
class Corner:
    """The model's parameters at a corner, with the block figures they came from."""
    parameters: dict
    blocks: dict
    settling: dict
    a_step: float
    spice_seconds: float


def corner_parameters(folder, header, netlist):
    """Block runs at this corner, then the model's parameters from them."""
    spice_started = time.time()
    blocks = run_ngspice(folder, "blocks", BLOCKS_DECK.format(header=header, netlist=netlist),
                         BLOCK_FIGURES)
    channel_analog = subcircuit(ROOT / "spice/channel.sp", "channel_analog")
    settling = run_ngspice(
        folder, "settling",
        SETTLING_DECK.format(header=header, netlist=netlist, channel_analog=channel_analog,
                             steps=step_control("up", 4.2e-6) + step_control("down", 5.2e-6)),
        SETTLING_FIGURES)
    spice_seconds = time.time() - spice_started

    tau_up, slew_up = settling_parameters(
        settling["step_up_v"], settling["settle_up_ns"], settling["tail_up_ns"])
    tau_down, slew_down = settling_parameters(
        settling["step_down_v"], settling["settle_down_ns"], settling["tail_down_ns"])
    cycle_offset, a_step = step_offset(
        settling["step_up_v"], settling["step_down_v"], blocks["cr_cs"])
    parameters = {
        "a_ratio": blocks["a_ratio"], "cr_cs": blocks["cr_cs"], "gain_db": blocks["gain_db"],
        "gain_low_db": blocks["gain_low_db"], "gain_high_db": blocks["gain_high_db"],
        "offset_v": blocks["offset_v"], "cycle_offset": cycle_offset,
        "tau_up_ns": tau_up, "tau_down_ns": tau_down, "slew_up": slew_up, "slew_down": slew_down,
        "out_low": blocks["out_low"], "out_high": blocks["out_high"],
    }
    return Corner(parameters, blocks, settling, a_step, spice_seconds)


def main():
    started = time.process_time()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])

    # Block runs at this corner
    corner = corner_parameters(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    parameters, blocks, settling = corner.parameters, corner.blocks, corner.settling
    a_step, spice_seconds = corner.a_step, corner.spice_seconds

    # Model over the grid
    model_started = time.time()
    clusters = run_model(folder, parameters, grid())
    model_seconds = time.time() - model_started
    found = inl.transitions(clusters)
    flats = inl.flat_clusters(clusters)
    endpoint, endpoint_code, lsb = inl.inl(found, "endpoint", flats)
    best, best_code, _ = inl.inl(found, "best", flats)
    write_curve(folder / "inl.csv", found)

    # Figures
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"gain_least_db = {blocks['gain_least_db']:.6g}")
    print(f"a_step = {a_step:.6g}")
    for name in SETTLING_FIGURES:
        print(f"{name} = {settling[name]:.6g}")
    print(f"transitions = {len(found)}")
    print(f"flat_clusters = {len(flats)}")
    print(f"lsb_uv = {lsb * 1e6:.6g}")
    print(f"inl_endpoint_code = {endpoint_code}")
    print(f"inl_bestfit_lsb = {abs(best):.4f}")
    print(f"inl_bestfit_code = {best_code}")
    # the row's figure: INL against the line through the end transitions
    print(f"inl_lsb = {abs(endpoint):.4f}")
    print(f"spice_s = {spice_seconds:.1f}")
    print(f"model_s = {model_seconds:.1f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
