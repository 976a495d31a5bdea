#!/usr/bin/env python3
"""Lane model bench: block simulations, then the real-number model against the extracted slice."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_measure  # noqa: E402

PERIOD = 2e-9
ORIGIN = 3e-9
WARMUP_BITS = 2
REFERENCE_BITS = 16
PRBS_SEED = 0x7F

# Receiver phases from each transmit edge, as the slice bench places them
T_RELEASE = 200e-12
T_SENSE = 500e-12
T_SENSE_END = 1200e-12
T_PRECHARGE = 1250e-12
# Transmitter phases, 50 ps of non-overlap either side of its gate
T_DRIVE = 300e-12
T_GATE_END = 1300e-12
T_DATA = 1450e-12

# Known inputs of the decision instance: charge into N2 before sense enable, in fC
# The charge goes in once the release has ended at ss_cold, so that the equaliser takes none of it.
INJECT_START = 320e-12
INJECT_WIDTH = 160e-12
REMOVE_START = T_GATE_END + 50e-12
# The small inputs are about 70 mV, which ss_cold still decides inside the window.
DECISION_PATTERN = (+5.2, -5.2, +5.2, -5.2, +2.6, -2.6, +5.2, +2.6, -5.2, -2.6,
                    +2.6, +5.2, -2.6, -5.2, +5.2, -5.2)
CAPACITANCE_CHARGE = 10e-6 * 90e-12
NOISE_BAND = (1e3, 1e12)

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


def prbs7(count, seed=PRBS_SEED):
    """Bits of x^7 + x^6 + 1, as benches/digital/prbs7.sv sends them."""
    state, bits = seed, []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) & 0x7F) | (((state >> 6) ^ (state >> 5)) & 1)
    return bits


def pwl(levels, start, period, edge, level_at):
    """PWL text that holds level_at(levels[k]) from start + k period, with edges of edge seconds."""
    points = [(0.0, level_at(levels[0]))]
    for index, level in enumerate(levels[1:], start=1):
        instant = start + index * period
        points.append((instant - edge, level_at(levels[index - 1])))
        points.append((instant, level_at(level)))
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def injection_pwl(pattern, start=ORIGIN, period=PERIOD):
    """Current into N2 of the decision instance, charge in fC.

    Each bit's charge goes in before sense enable and comes out again as the transmitter's
    precharge returns N1 to VDD/2, as the channel takes back its own step, so that the next
    release sees only what the decision left.
    """
    points = [(0.0, 0.0)]
    for index, charge in enumerate(pattern):
        for begin, sign in ((INJECT_START, 1), (REMOVE_START, -1)):
            begin += start + index * period
            amps = sign * charge * 1e-15 / INJECT_WIDTH
            points += [(begin, 0.0), (begin + 10e-12, amps), (begin + INJECT_WIDTH, amps),
                       (begin + INJECT_WIDTH + 10e-12, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def phase(name, node, supply, rise, fall, cell="sg13g2_inv_2"):
    """A kit inverter whose output is high from rise to fall in every bit.

    A phase that is high across the bit boundary (rise < 0) starts high, so that the operating
    point has both dies precharged.
    """
    if rise < 0:
        pulse = f"0 {{{supply}}} {ORIGIN + fall:.4e} 40p 40p {rise + PERIOD - fall - 40e-12:.4e}"
    else:
        pulse = f"{{{supply}}} 0 {ORIGIN + rise:.4e} 40p 40p {fall - rise - 40e-12:.4e}"
    return (f"V{name} {name}_in 0 PULSE({pulse} {PERIOD:.4e})\n"
            f"X{name} {node} {name}_in {supply} vss {cell}\n")


def supply_half(name, supply):
    return f"V{name} {name}_src 0 {{{supply}/2}}\nR{name} {name}_src {name} 1.5k\nC{name} {name} 0 2p\n"


def transient_deck(header, netlist, cells, bits, cgap):
    """Blocks at one corner, each its own instance, and the reference slice with its transmitter."""
    total = len(bits)
    stop = ORIGIN + total * PERIOD + 1e-9
    data = pwl(bits, ORIGIN + T_DATA - PERIOD, PERIOD, 40e-12, lambda bit: "0" if bit else "{vddtx}")
    expected = pwl(bits, ORIGIN + T_DATA - PERIOD, PERIOD, 40e-12, lambda bit: str(bit))
    lines = [
        "model: lane blocks for the real-number model",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".param cgap={cgap:.6e}",
        "Vdd vdd 0 {vdd}", "Vddtx vddtx 0 {vddtx}", "Vss vss 0 0",
        f"Vtx tx 0 PULSE(0 {{vdd}} {ORIGIN:.4e} 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e} {total})",
        f"Vexpected expected 0 PWL({expected})",
        "",
        "* data into the transmitter through a kit inverter",
        f"Vd d_in 0 PWL({data})",
        "Xd d d_in vddtx vss sg13g2_inv_2",
        "",
    ]

    # Receiver and transmitter phases, one inverter per instance
    deck = "\n".join(lines) + "\n"
    for name in ("ref", "sw", "tx", "dec"):
        deck += phase(f"pcr_{name}", f"pcr_{name}", "vdd", -PERIOD + T_PRECHARGE, T_RELEASE)
        deck += supply_half(f"vhr_{name}", "vdd") + supply_half(f"vht_{name}", "vddtx")
    for name in ("ref", "tx"):
        deck += phase(f"pct_{name}", f"pct_{name}", "vddtx", -PERIOD + T_GATE_END + 50e-12, T_DRIVE - 50e-12)
        deck += phase(f"pctb_{name}", f"pctb_{name}", "vddtx", T_DRIVE - 50e-12, T_GATE_END + 50e-12)
    for name in ("ref", "dec"):
        deck += phase(f"sae_{name}", f"sae_{name}", "vdd", T_SENSE, T_SENSE_END)
    for name in ("ref", "tx"):
        deck += phase(f"en_{name}", f"en_{name}", "vddtx", T_DRIVE, T_GATE_END)
        deck += phase(f"enb_{name}", f"enb_{name}", "vddtx", -PERIOD + T_GATE_END, T_DRIVE)
    deck += "Ven_held en_held 0 0\nVenb_held enb_held 0 {vddtx}\n"
    deck += "Vpct_held pct_held 0 {vddtx}\nVpctb_held pctb_held 0 0\n"
    deck += "Vpcr_held pcr_held 0 {vdd}\n"
    deck += supply_half("vhr_c", "vdd")

    deck += """
* reference: transmitter, its pad estimate, the channel and the extracted slice
Xtref d pct_ref pctb_ref en_ref enb_ref vht_ref n1_ref vddtx vss data_tx
Cpad_ref n1_ref 0 5.5f  $ the transmitting pad's estimate, as in lane_tx
Cgap_ref n1_ref n2_ref {cgap}
Xref n2_ref vhr_ref pcr_ref sae_ref q_ref vdd vss data_rx
Xload_ref q_ref_b q_ref vdd vss sg13g2_inv_1

* switch charge: the far plate held by its precharged transmitter, sense enable held low
Xtsw d pct_held pctb_held en_held enb_held vht_sw n1_sw vddtx vss data_tx
Cpad_sw n1_sw 0 5.5f
Cgap_sw n1_sw n2_sw {cgap}
Xsw n2_sw vhr_sw pcr_sw vss q_sw vdd vss data_rx

* transmitter swing into the channel and a receiver held in precharge
Xttx d pct_tx pctb_tx en_tx enb_tx vht_tx n1_tx vddtx vss data_tx
Cpad_tx n1_tx 0 5.5f
Cgap_tx n1_tx n2_tx {cgap}
Xtx n2_tx vhr_tx pcr_held vss q_tx vdd vss data_rx

* decisions on known charges into N2, far plate held by its precharged transmitter
Xtdec d pct_held pctb_held en_held enb_held vht_dec n1_dec vddtx vss data_tx
Cpad_dec n1_dec 0 5.5f
Cgap_dec n1_dec n2_dec {cgap}
Xdec n2_dec vhr_dec pcr_dec sae_dec q_dec vdd vss data_rx
Xload_dec q_dec_b q_dec vdd vss sg13g2_inv_1
"""
    deck += f"Iinject 0 n2_dec PWL({injection_pwl(DECISION_PATTERN)})\n"
    deck += """
* capacitance copy: precharged for 1 ns, then floating, 0.9 fC stepped into each node
Vpc_c pc_c 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Vfar_c far_c 0 {vddtx/2}
Cgap_c far_c n2_c {cgap}
Xcap n2_c vhr_c pc_c vss q_c vdd vss data_rx
Iinject_n2 0 n2_c PULSE(0 10u 2n 10p 10p 80p 1u)
Iinject_n3 0 xcap.n3 PULSE(0 10u 4n 10p 10p 80p 1u)
"""
    columns = ("tx expected d n1_ref n2_ref xref.n3 pcr_ref sae_ref en_ref xref.set xref.reset q_ref "
               "pcr_sw n2_sw xsw.n3 vhr_sw n1_tx "
               "n2_dec xdec.n3 vhr_dec pcr_dec sae_dec xdec.set xdec.reset xdec.sa_p xdec.sa_n "
               "n2_c xcap.n3")
    deck += f"""
.control
set num_threads=1
save {columns}
tran 5p {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata blocks.dat {columns}
.endc
.end
"""
    return deck


def noise_deck(header, netlist, state, cgap):
    """Noise of the slice, in precharge (sampled) or while sensing (its flip-flop)."""
    if state == "sampled":
        body = """* precharge: switches and equaliser on, flip-flop off
Vpc pc 0 {vdd}
Vsae sae 0 0
Vfar far 0 dc {vddtx/2} ac 1
Cgap far n2 {cgap}
Vhalf vhalf_src 0 {vdd/2}
Rhalf vhalf_src vhalf 1.5k
Chalf vhalf 0 2p
Xdut n2 vhalf pc sae q vdd vss data_rx
"""
        output, source = "v(n2,xdut.n3)", "vfar"
    elif state == "sensing":
        body = """* sensing: switches off, sense enable high, both sense outputs held near the supply
* The outputs are held through noiseless resistors, so that the pair conducts as at the start of
* integration instead of regenerating to a rail.
Vpc pc 0 0
Vsae sae 0 {vdd}
Vmid mid 0 {vdd/2}
Vin n2 mid dc 0 ac 1
Vn3 xdut.n3 mid 0
Vhalf vhalf 0 {vdd/2}
Xdut n2 vhalf pc sae q vdd vss data_rx
Rhold_p xdut.sa_p vdd 2k noisy=0
Rhold_n xdut.sa_n vdd 2k noisy=0
"""
        output, source = "v(xdut.sa_p,xdut.sa_n)", "vin"
    else:
        raise BenchError(f"no noise state {state}")
    return f"""model: slice noise, {state}
.include {header}
.include {netlist}
.param cgap={cgap:.6e}
.options sparse
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{body}
.control
set num_threads=1
op
noise {output} {source} dec 20 {NOISE_BAND[0]:.0e} {NOISE_BAND[1]:.0e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_{state}.dat inoise_spectrum onoise_spectrum
setplot noise2
print onoise_total inoise_total
.endc
.end
"""


def spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"no {name} in {osdi}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, log_name):
    print(f"model: running {deck_name}", flush=True)
    with open(Path(folder) / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    text = (Path(folder) / log_name).read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck_name} with code {result.returncode}, see {log_name}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{deck_name}: {line.strip()}")
    return text


# Measurements from the block waveforms

BLOCK_COLUMNS = {name: name for name in (
    "tx expected d n1_ref n2_ref xref.n3 pcr_ref sae_ref en_ref xref.set xref.reset q_ref "
    "pcr_sw n2_sw xsw.n3 vhr_sw n1_tx n2_dec xdec.n3 vhr_dec pcr_dec sae_dec xdec.set xdec.reset "
    "xdec.sa_p xdec.sa_n n2_c xcap.n3").split()}


def capacitances(data, charge=CAPACITANCE_CHARGE):
    """C_N2 (with the channel to a held far plate) and C_N3 of the floating copy, in farads."""
    time = data["time"]
    result = {}
    for key, column, step in (("c_n2", "n2_c", 2e-9), ("c_n3", "xcap.n3", 4e-9)):
        before = lane_measure.value_at(time, data[column], step - 50e-12)
        after = lane_measure.value_at(time, data[column], step + 300e-12)
        if after - before <= 0:
            raise lane_measure.MeasureError(f"{column} did not rise under the injected charge")
        result[key] = charge / (after - before)
    return result


def bit_instants(data, vdd, pc, sae=None, first=WARMUP_BITS):
    """Per bit from the first measured one: precharge release start and sense mark (10% of sae)."""
    time = data["time"]
    starts = lane_measure.crossings(time, data["tx"], vdd / 2, +1)
    releases = lane_measure.crossings(time, data[pc], 0.9 * vdd, -1)
    marks = lane_measure.crossings(time, data[sae], 0.1 * vdd, +1) if sae else None
    instants = []
    for bit in range(first, len(starts)):
        end = starts[bit + 1] if bit + 1 < len(starts) else time[-1]
        release = lane_measure.first_after(releases, starts[bit], end)
        if release is None:
            raise lane_measure.NotMeasured(f"bit {bit}: {pc} did not fall")
        mark = starts[bit] + T_SENSE
        if marks is not None:
            mark = lane_measure.first_after(marks, starts[bit], end)
            if mark is None:
                raise lane_measure.NotMeasured(f"bit {bit}: {sae} did not rise")
        instants.append((bit, release, mark))
    if not instants:
        raise lane_measure.NotMeasured("no transmit phase to measure")
    return instants


def reference_marks(data, vdd):
    return {bit: mark for bit, _, mark in bit_instants(data, vdd, "pcr_ref", "sae_ref")}


def switch_charge(data, vdd, marks, c_n2, c_n3):
    """Mean charge that the released switches leave on N2 and N3 by the sense mark, in coulombs."""
    time = data["time"]
    steps2, steps3 = [], []
    for bit, release, _ in bit_instants(data, vdd, "pcr_sw"):
        mark = marks[bit]
        steps2.append(lane_measure.value_at(time, data["n2_sw"], mark)
                      - lane_measure.value_at(time, data["n2_sw"], release))
        steps3.append(lane_measure.value_at(time, data["xsw.n3"], mark)
                      - lane_measure.value_at(time, data["xsw.n3"], release))
    return {"q_sw2": c_n2 * sum(steps2) / len(steps2), "q_sw3": c_n3 * sum(steps3) / len(steps3)}


def swing(data, vdd, marks, bits):
    """Mean step of N1 from the receiver's release to the sense mark, per bit and previous bit.

    The transmitter's precharge leaves N1 a little off VDD/2 on the side of the previous bit, so
    the step is kept for each of the four pairs.
    """
    time = data["time"]
    steps = {(bit, previous): [] for bit in (1, 0) for previous in (1, 0)}
    for bit, release, _ in bit_instants(data, vdd, "pcr_ref"):
        step = (lane_measure.value_at(time, data["n1_tx"], marks[bit])
                - lane_measure.value_at(time, data["n1_tx"], release))
        steps[(bits[bit], bits[bit - 1])].append(step)
    result = {}
    for (bit, previous), values in steps.items():
        name = f"swing_{'one' if bit else 'zero'}_after_{'one' if previous else 'zero'}"
        if not values:
            raise lane_measure.MeasureError(f"the pattern has no {name.split('_', 1)[1].replace('_', ' ')}")
        result[name] = sum(values) / len(values)
        if (result[name] <= 0) == bool(bit):
            raise lane_measure.MeasureError(f"N1 did not step to the rail of its bit ({name})")
    return result


def decisions(data, vdd, pattern, c_n2, c_n3):
    """Kickback, residual and decision time of the sense flip-flop on known inputs."""
    time = data["time"]
    starts = lane_measure.crossings(time, data["tx"], vdd / 2, +1)
    if len(starts) < len(pattern):
        raise lane_measure.NotMeasured(f"only {len(starts)} bits for {len(pattern)} inputs")
    releases = lane_measure.crossings(time, data["pcr_dec"], 0.9 * vdd, -1)
    sae_starts = lane_measure.crossings(time, data["sae_dec"], 0.02 * vdd, +1)
    marks = lane_measure.crossings(time, data["sae_dec"], 0.1 * vdd, +1)
    sae_rises = lane_measure.crossings(time, data["sae_dec"], vdd / 2, +1)
    latch = {1: lane_measure.crossings(time, data["xdec.set"], vdd / 2, +1),
             0: lane_measure.crossings(time, data["xdec.reset"], vdd / 2, +1)}
    kick = {1: [], 0: []}
    share = {1: [], 0: []}
    residual = {1: [], 0: []}
    timed = {1: {}, 0: {}}
    integration = []

    def at(column, instant):
        return lane_measure.value_at(time, data[column], instant)

    for bit, charge in enumerate(pattern):
        one = 1 if charge > 0 else 0
        end = starts[bit + 1] if bit + 1 < len(starts) else time[-1]
        release = lane_measure.first_after(releases, starts[bit], end)
        sae_start = lane_measure.first_after(sae_starts, starts[bit], end)
        mark = lane_measure.first_after(marks, starts[bit], end)
        sae_rise = lane_measure.first_after(sae_rises, starts[bit], end)
        if None in (release, sae_start, mark, sae_rise):
            raise lane_measure.NotMeasured(f"decision bit {bit}: a phase edge is missing")
        decided = lane_measure.first_after(latch[one], sae_rise, end)
        if decided is None:
            raise lane_measure.NotMeasured(f"decision bit {bit}: the SR latch did not take the input's side")

        # Residual left by the previous decision, against VDD/2 at the release
        if bit > 0:
            previous = 1 if pattern[bit - 1] > 0 else 0
            residual[previous].append((at("n2_dec", release) - at("vhr_dec", release),
                                       at("xdec.n3", release) - at("vhr_dec", release)))

        # The first bit starts from the operating point, so it only leaves a residual
        if bit == 0:
            continue

        # Kickback from the start of sense enable to the sense mark, and the share of N2's step
        # that reaches N3 before sense enable, against the switch instance's steps, large inputs only
        if abs(charge) == max(abs(value) for value in pattern):
            kick[one].append((at("n2_dec", mark) - at("n2_dec", sae_start),
                              at("xdec.n3", mark) - at("xdec.n3", sae_start)))
            step2 = ((at("n2_dec", sae_start) - at("n2_dec", release))
                     - (at("n2_sw", sae_start) - at("n2_sw", release)))
            step3 = ((at("xdec.n3", sae_start) - at("xdec.n3", release))
                     - (at("xsw.n3", sae_start) - at("xsw.n3", release)))
            if step2 * (1 if one else -1) <= 0:
                raise lane_measure.MeasureError(f"decision bit {bit}: N2 did not step with its charge")
            share[one].append(step3 / step2)

        # Decision time against the input at the mark
        difference = abs(at("n2_dec", mark) - at("xdec.n3", mark))
        timed[one].setdefault(abs(charge), []).append((difference, decided - sae_rise))

        # Integration time, sa_p and sa_n in common mode falling by a quarter of the supply
        level = 0.75 * vdd
        common = [(a + b) / 2 for a, b in zip(data["xdec.sa_p"], data["xdec.sa_n"])]
        falls = lane_measure.crossings(time, common, level, -1)
        fall = lane_measure.first_after(falls, sae_rise, end)
        if fall is None:
            raise lane_measure.NotMeasured(f"decision bit {bit}: the sense outputs never fell")
        integration.append(fall - sae_rise)

    result = {}
    for one, name in ((1, "one"), (0, "zero")):
        if not kick[one] or not residual[one] or len(timed[one]) < 2:
            raise lane_measure.MeasureError(f"the decision pattern lacks {name}s of two sizes")
        result[f"q_kb2_{name}"] = c_n2 * sum(step[0] for step in kick[one]) / len(kick[one])
        result[f"q_kb3_{name}"] = c_n3 * sum(step[1] for step in kick[one]) / len(kick[one])
        result[f"share_{name}"] = sum(share[one]) / len(share[one])
        result[f"q_res2_{name}"] = c_n2 * sum(step[0] for step in residual[one]) / len(residual[one])
        result[f"q_res3_{name}"] = c_n3 * sum(step[1] for step in residual[one]) / len(residual[one])
        sizes = sorted(timed[one])
        small, large = (mean_point(timed[one][size]) for size in (sizes[0], sizes[-1]))
        if not small[0] < large[0]:
            raise lane_measure.MeasureError(f"the small {name}s did not give the smaller input")
        tau = (small[1] - large[1]) / math.log(large[0] / small[0])
        if tau <= 0:
            raise lane_measure.MeasureError(f"{name}s decided no later on the smaller input")
        result[f"tau_{name}"] = tau
        result[f"t0_{name}"] = large[1] - tau * math.log(1.0 / large[0])
    result["t_integration"] = sum(integration) / len(integration)
    return result


def mean_point(points):
    return (sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points))


def reference(data, vdd, vddtx):
    """Sensed difference of the reference slice, worst bit, as the lane benches measure it."""
    columns = {"tx": "tx", "sae": "sae_ref", "pc": "pcr_ref", "n2": "n2_ref", "n3": "xref.n3",
               "expected": "expected", "set": "xref.set", "reset": "xref.reset",
               "en": "en_ref", "d_out": "d"}
    starts = lane_measure.crossings(data["time"], data["tx"], vdd / 2, +1)
    if len(starts) <= WARMUP_BITS:
        raise lane_measure.NotMeasured(f"only {len(starts)} transmit phases")

    # Cut the waveforms just before the first measured bit
    cut = next(index for index, instant in enumerate(data["time"]) if instant >= starts[WARMUP_BITS] - 100e-12)
    view = {key: data[column][cut:] for key, column in columns.items()}
    view["time"] = data["time"][cut:]
    figures = lane_measure.measure(view, vdd, vddtx, bits=len(starts) - WARMUP_BITS)
    return {"sim_diff_mv": figures["diff_mv"], "sim_decision_one_ps": figures["decision_one_ps"],
            "sim_decision_zero_ps": figures["decision_zero_ps"]}


def noise_total(text, name):
    """The integrated noise that ngspice prints, in volts."""
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, expected once")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} is {value}")
    return value


def spectrum_at(path, column, frequency):
    """A noise spectrum from wrdata, interpolated on a log scale at frequency."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no noise spectrum {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency" or column not in lines[0]:
        raise BenchError(f"{path}: no frequency and {column} columns")
    index = lines[0].index(column)
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            points.append((float(fields[0]), float(fields[index])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
    for (f1, v1), (f2, v2) in zip(points, points[1:]):
        if f1 <= frequency <= f2 and f1 > 0 and v1 > 0 and v2 > 0:
            share = math.log(frequency / f1) / math.log(f2 / f1) if f2 > f1 else 0.0
            return math.exp(math.log(v1) + share * math.log(v2 / v1))
    raise BenchError(f"{path}: {column} has no positive value around {frequency:.3g} Hz")


def pair_noise(density, integration):
    """Input noise of the sensing flip-flop over an integrator's band of 1/(2 t_int), in volts."""
    if density <= 0 or integration <= 0:
        raise BenchError("noise density and integration time must be positive")
    return density * math.sqrt(1.0 / (2.0 * integration))


# Model

def model_arguments(parameters):
    return [f"+{name}={value:.9e}" for name, value in sorted(parameters.items())]


def run_model(folder, parameters, bits, skip):
    folder = Path(folder)
    binary = folder / "lane_model.vvp"
    sources = [str(ROOT / "model/lane_model.sv"), str(ROOT / "model/lane_model_tb.sv")]
    print("model: compiling the lane model", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    command = ["vvp", "-n", str(binary), f"+bits={bits}", f"+skip={skip}", "+noise=0"]
    command += model_arguments(parameters)
    (folder / "model.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model stopped with code {result.returncode}, see model.log")
    return parse_figures(result.stdout, ("diff_mv", "margin_one_mv", "margin_zero_mv", "errors"))


def parse_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the model printed {name} {len(found)} times, expected once")
        figures[name] = float(found[0])
    return figures


def error_pct(model_mv, simulated_mv):
    if not math.isfinite(model_mv) or not math.isfinite(simulated_mv) or simulated_mv <= 0:
        raise BenchError(f"cannot compare a model difference of {model_mv} mV with {simulated_mv} mV")
    return 100.0 * abs(model_mv - simulated_mv) / simulated_mv


def environment(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    return text


def simulate(folder, header, netlist, pdk_root, bits, cgap):
    cells = Path(pdk_root) / KIT_CELLS
    if not cells.is_file():
        raise BenchError(f"no kit cells at {cells}")
    spiceinit(folder, pdk_root)
    (folder / "blocks.sp").write_text(transient_deck(header, netlist, cells, bits, cgap))
    run_ngspice(folder, "blocks.sp", "blocks.log")
    for state in ("sampled", "sensing"):
        (folder / f"noise_{state}.sp").write_text(noise_deck(header, netlist, state, cgap))
        run_ngspice(folder, f"noise_{state}.sp", f"noise_{state}.log")


def evaluate(folder, vdd, vddtx, bits, cgap):
    """The model's parameters from the block waveforms, the model's run and the simulated figure."""
    data = lane_measure.read_waveforms(folder / "blocks.dat", BLOCK_COLUMNS)
    capacitance = capacitances(data)
    marks = reference_marks(data, vdd)
    parameters = {"cgap": cgap, "c_n2_own": capacitance["c_n2"] - cgap, "c_n3": capacitance["c_n3"]}
    parameters.update(switch_charge(data, vdd, marks, capacitance["c_n2"], capacitance["c_n3"]))
    parameters.update(swing(data, vdd, marks, bits))
    decided = decisions(data, vdd, DECISION_PATTERN, capacitance["c_n2"], capacitance["c_n3"])
    parameters.update({key: value for key, value in decided.items() if key != "t_integration"})
    parameters["window"] = T_SENSE_END - T_SENSE

    # Noise, sampled at the release and added by the sensing flip-flop
    sampled = noise_total((folder / "noise_sampled.log").read_text(), "onoise_total")
    density = spectrum_at(folder / "noise_sensing.dat", "inoise_spectrum", 1e9)
    sensing = pair_noise(density, decided["t_integration"])
    parameters["noise_sigma"] = math.sqrt(sampled ** 2 + sensing ** 2)
    parameters["offset"] = 0.0
    with open(folder / "model_parameters.txt", "w") as handle:
        for name, value in sorted(parameters.items()):
            handle.write(f"{name} {value:.9e}\n")

    simulated = reference(data, vdd, vddtx)
    figures = run_model(folder, parameters, len(bits), WARMUP_BITS)
    return {
        "c_n2_ff": capacitance["c_n2"] * 1e15,
        "c_n3_ff": capacitance["c_n3"] * 1e15,
        "c_n2_minus_n3_ff": (capacitance["c_n2"] - capacitance["c_n3"]) * 1e15,
        "swing_one_mv": parameters["swing_one_after_zero"] * 1e3,
        "swing_zero_mv": parameters["swing_zero_after_one"] * 1e3,
        "switch_n2_fc": parameters["q_sw2"] * 1e15,
        "switch_n3_fc": parameters["q_sw3"] * 1e15,
        "kick_n2_one_fc": parameters["q_kb2_one"] * 1e15,
        "kick_n3_one_fc": parameters["q_kb3_one"] * 1e15,
        "share_one": parameters["share_one"],
        "share_zero": parameters["share_zero"],
        "residual_n2_one_fc": parameters["q_res2_one"] * 1e15,
        "residual_n3_one_fc": parameters["q_res3_one"] * 1e15,
        "residual_n2_zero_fc": parameters["q_res2_zero"] * 1e15,
        "residual_n3_zero_fc": parameters["q_res3_zero"] * 1e15,
        "tau_one_ps": parameters["tau_one"] * 1e12,
        "tau_zero_ps": parameters["tau_zero"] * 1e12,
        "t0_one_ps": parameters["t0_one"] * 1e12,
        "t0_zero_ps": parameters["t0_zero"] * 1e12,
        "integration_ps": decided["t_integration"] * 1e12,
        "noise_sampled_mv": sampled * 1e3,
        "noise_sensing_mv": sensing * 1e3,
        "noise_mv": parameters["noise_sigma"] * 1e3,
        "sim_diff_mv": simulated["sim_diff_mv"],
        "sim_decision_one_ps": simulated["sim_decision_one_ps"],
        "sim_decision_zero_ps": simulated["sim_decision_zero_ps"],
        "model_diff_mv": figures["diff_mv"],
        "model_margin_one_mv": figures["margin_one_mv"],
        "model_margin_zero_mv": figures["margin_zero_mv"],
        "model_errors": int(figures["errors"]),
        "error_pct": error_pct(figures["diff_mv"], simulated["sim_diff_mv"]),
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = lane_measure.supply("SIGNOFF_VDD")
        vddtx = lane_measure.supply("SIGNOFF_VDDTX")
        cgap = float(os.environ.get("SIGNOFF_CGAP", "7e-15"))
        bits = prbs7(WARMUP_BITS + REFERENCE_BITS)
        if "--evaluate" not in sys.argv:
            simulate(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                     environment("PDK_ROOT"), bits, cgap)
        figures = evaluate(folder, vdd, vddtx, bits, cgap)
    except (BenchError, lane_measure.MeasureError, subprocess.SubprocessError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
