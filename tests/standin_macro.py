"""A stand-in for the macro and its calibration logic, made of piecewise-linear sources, so that
the measures of the function and access benches can be run in seconds on waveforms whose figures
are known. It follows the operations that scripts/lamwell_vectors.py writes for the bench."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lamwell_vectors", ROOT / "scripts" / "lamwell_vectors.py")
vectors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vectors)

VDD, VPB, VNB = 1.0, 1.6, -0.5
NS = 1e-9
EDGE = 0.1  # ns, every edge of the stand-in

# timing of every access, ns after its clock edge
WELL_START, WELL_END, WLEN_RISE, SAE_RISE, SAE_FALL, DOUT_AT, WLEN_FALL = 2.0, 4.0, 5.0, 8.0, 12.0, 10.0, 14.0
ACT_RISE, SEL_RISE, ACT_FALL, PRE_RISE, PRE_FALL = 0.5, 1.0, 13.0, 0.3, 26.0
REPLICA_CLEAR, REPLICA_SET = 2.0, 8.5
WELL_RESIDUAL = 0.010  # V from the rail at the rise of wlen
SPLIT_NEAR, SPLIT_FAR = 0.150, 0.120  # V at the rise of sae


class Wave:
    """A piecewise-linear waveform built from level changes with EDGE-long ramps."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        start = max(time_ns, last_time + 0.01)
        self.points += [(start, last_level), (start + EDGE, level)]

    def ramp(self, start_ns, end_ns, level):
        last_time, last_level = self.points[-1]
        start = max(start_ns, last_time + 0.01)
        self.points += [(start, last_level), (max(end_ns, start + 0.01), level)]

    def pwl(self):
        return " ".join(f"{time * NS:.6g} {level:.6g}" for time, level in self.points)


def standin(bench, first_pass=6, cal_fail=False, drop=(), slow_bit=None, late_end=None):
    """Return the text of an include that replaces benches/lamwell_macro_tb.inc.

    drop leaves nets out of the stand-in, slow_bit = (bit, extra_ns, value) delays that
    bit of dout when it takes that value, and late_end = {operation: ns} moves the fall of
    wlen of those operations of the bench to that time after their edge."""
    make_ops, first_edge = vectors.BENCHES[bench][:2]
    ops = make_ops()
    last_edge = first_edge + len(ops) - 1
    clock_edges = last_edge + 2
    edge_ns = lambda edge: vectors.CLOCK_START_NS + edge * vectors.PERIOD_NS

    waves = {name: Wave(0.0) for name in ["ready", "cal_fail", "rep_q", "code0", "code1", "code2", "code3",
                                          "wlen", "sae", "act", "pre_n"] + [f"dout{bit}" for bit in range(16)]
             + [f"sel{row}" for row in range(16)]}
    for bus in ("bl0", "blb0", "bl15", "blb15"):
        waves[bus] = Wave(VDD)
    for row in range(16):
        waves[f"nw{row}"] = Wave(VPB)
        waves[f"pw{row}"] = Wave(VNB)

    def set_code(time_ns, code):
        for bit in range(4):
            waves[f"code{bit}"].set(time_ns, VDD * ((code >> bit) & 1))

    memory = {}
    trials = 16 if cal_fail else first_pass + 1
    ready_edge = vectors.FIRST_TRIAL_EDGE + trials
    for edge in range(clock_edges):
        at = edge_ns(edge)
        trial = edge - vectors.FIRST_TRIAL_EDGE
        waves["pre_n"].set(at + PRE_RISE, VDD)
        waves["pre_n"].set(at + PRE_FALL, 0.0)
        if edge == ready_edge:
            set_code(at + 0.4, min(trials, 15))
            waves["ready"].set(at + 0.5, VDD)
            waves["cal_fail"].set(at + 0.5, VDD if cal_fail else 0.0)
        if edge >= first_edge:
            kind, word, data, _ = ops[edge - first_edge] if edge <= last_edge else ("r", 0, 0, None)
        elif 0 <= trial < trials:
            kind, word, data = "r", 0, None
            set_code(at + 0.4, trial)
        else:
            continue

        waves[f"nw{word}"].ramp(at + WELL_START, at + WELL_END, VDD + WELL_RESIDUAL)
        waves[f"pw{word}"].ramp(at + WELL_START, at + WELL_END, -WELL_RESIDUAL)
        waves[f"nw{word}"].set(at + WLEN_FALL + 1, VPB)
        waves[f"pw{word}"].set(at + WLEN_FALL + 1, VNB)
        wlen_fall = (late_end or {}).get(edge - first_edge, WLEN_FALL) if edge >= first_edge else WLEN_FALL
        waves["act"].set(at + ACT_RISE, VDD)
        waves["act"].set(at + ACT_FALL, 0.0)
        waves[f"sel{word}"].set(at + SEL_RISE, VDD)
        waves[f"sel{word}"].set(at + ACT_FALL + 0.5, 0.0)
        waves["wlen"].set(at + WLEN_RISE, VDD)
        waves["wlen"].set(at + wlen_fall, 0.0)
        if kind == "w":
            memory[word] = data
            continue
        waves["sae"].set(at + SAE_RISE, VDD)
        waves["sae"].set(at + SAE_FALL, 0.0)
        if 0 <= trial < trials and edge < first_edge:
            waves["rep_q"].set(at + REPLICA_CLEAR, 0.0)
            waves["rep_q"].set(at + REPLICA_SET, VDD * (trial == first_pass and not cal_fail))
        value = memory.get(word, 0)
        for column, bus, split in ((0, "0", SPLIT_NEAR), (15, "15", SPLIT_FAR)):
            low = f"blb{bus}" if (value >> column) & 1 else f"bl{bus}"
            waves[low].ramp(at + WLEN_RISE, at + SAE_RISE + EDGE / 2, VDD - split)
            waves[low].ramp(at + SAE_RISE + EDGE / 2, at + SAE_FALL, VDD - 4 * split)
            waves[low].set(at + 26.0, VDD)
        if edge >= first_edge:
            for bit in range(16):
                level = (value >> bit) & 1
                late = slow_bit[1] if slow_bit and slow_bit[0] == bit and slow_bit[2] == level else 0.0
                waves[f"dout{bit}"].set(at + DOUT_AT + late, VDD * level)

    for name in drop:
        del waves[name]
    periphery = [f"v{name} {name} vss pwl({waves[name].pwl()})" if name in waves else f"r{name} {name} vss 1k"
                 for name in ("sae", "act", "pre_n")]
    inner = [f"v{name} {name}_source vss pwl({waves[name].pwl()})" for name in waves
             if name.startswith(("nw", "pw", "bl", "wlen", "sel"))]
    inner += [f"r{name} {name}_source {name} 100" for name in waves
              if name.startswith(("nw", "pw", "bl", "wlen", "sel"))]
    ports = ("clk a0 a1 a2 a3 we " + " ".join(f"d{bit}" for bit in range(16)) + " start code0 code1 code2 code3 "
             "cal_active rep_q " + " ".join(f"dout{bit}" for bit in range(16)) + " vdd vss vpb vnb")
    lines = [f".param vdd={VDD} vpb={VPB} vnb={VNB}",
             f".subckt lamwell_standin_periphery vss",
             *periphery,
             ".ends lamwell_standin_periphery",
             f".subckt lamwell {ports}",
             "xper vss lamwell_standin_periphery", *inner]
    lines += [f"v{name} {name}_source vss pwl({waves[name].pwl()})\nr{name} {name}_source {name} 1k"
              for name in waves if name.startswith("dout")]
    lines += [".ends lamwell", f"xmacro {ports.replace('vss', '0')} lamwell"]
    lines += [f"v{name} {name}_source 0 pwl({waves[name].pwl()})\nr{name} {name}_source {name} 1k"
              for name in ("ready", "cal_fail", "rep_q", "code0", "code1", "code2", "code3")]
    lines += ["vcal_active cal_active 0 0"]
    return "\n".join(lines) + "\n"
