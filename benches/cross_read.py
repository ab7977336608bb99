#!/usr/bin/env python3
"""Calibrate the read slice at one supply and temperature extreme and read it at the other.

ngspice cannot change the temperature inside a transient, and its d_cosim calibration logic
does not restart in a second transient of the same run, so each transient is its own ngspice
run. All runs of one point take the same netlist and seed, so they share one mismatch draw.
"""
import os
import pathlib
import re
import subprocess
import sys

EXTREMES = {"hot": (1.1, 70), "cold": (0.95, 0)}
DIRECTIONS = (("hot", "cold"), ("cold", "hot"))
ROOT = pathlib.Path.cwd()
SLICE = ROOT / "benches" / "cross_read.inc"

SAVES = ("v(vdd) v(clk) v(xper.sae) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(code3) "
         "v(bl0) v(blb0) v(bl15) v(blb15) " + " ".join(f"v(dout{bit})" for bit in range(16)))

# the code pins at one time point; code_found is 0 when a pin has no value there
CODE_READOUT = """let code = 0
let code_found = 1
let bit = 0
while bit lt 4
  let level = -99
  meas tran level find v(code{{$&bit}}) at=$&SAMPLE
  if level lt -1
    let code_found = 0
  end
  let code = code + (level gt half)*2^bit
  let bit = bit + 1
end
"""

# the transient up to STOP, with the supply that the deck ran at
TRANSIENT = """
.control
save {saves}
option temp = {temp}
let stop = STOP
tran 1n $&stop 0 5n
let tend = time[length(time) - 1]
let half = v(vdd)[length(v(vdd)) - 1]/2
let supply = 2*half
"""

CALIBRATE = TRANSIENT.replace("STOP", "clock_start + (cal_edges + 0.5)*period") + """let late = tend - 2n
let ready_level = -99
let fail_level = -99
meas tran ready_level find v(ready) at=$&late
meas tran fail_level find v(cal_fail) at=$&late
let calibrated = (tend gt stop - 1n) and (ready_level gt half) and (fail_level gt -1) and (fail_level lt half)
""" + CODE_READOUT.replace("SAMPLE", "late") + """let calibrated = calibrated and code_found
echo "result_supply = $&supply"
echo "result_calibrated = $&calibrated"
echo "result_code = $&code"
.endc
"""

READ = TRANSIENT.replace("STOP", "clock_start + (last_access_edge + 1.5)*period") + """let finished = tend gt stop - 1n
""" + CODE_READOUT.replace("SAMPLE", "stop") + """
* dout 20 ns after each read edge; a failed measure counts as an error
let errors = 0
let split_min = 1
let check = 0
while check lt 2
  let edge = read_ones_edge
  let pattern = 65535
  if check eq 1
    let edge = read_zeros_edge
    let pattern = 0
  end
  let edge_at = clock_start + edge*period
  let sample_at = edge_at + 20n
  let bit = 0
  while bit lt 16
    let expect = floor(pattern/2^bit) - 2*floor(pattern/2^(bit+1))
    let level = -99
    meas tran level find v(dout{{$&bit}}) at=$&sample_at
    if (level lt -1) or ((level gt half) ne expect)
      let errors = errors + 1
    end
    let bit = bit + 1
  end

* split of the nearest and farthest column at the rise of sae, positive toward the stored value
  let sae_at = -1
  meas tran sae_at when v(xper.sae)=$&half rise=1 td=$&edge_at
  if (sae_at gt edge_at) and (sae_at lt edge_at + period/2)
    let near_high = -99
    let near_low = -99
    let far_high = -99
    let far_low = -99
    meas tran near_high find v(bl0) at=$&sae_at
    meas tran near_low find v(blb0) at=$&sae_at
    meas tran far_high find v(bl15) at=$&sae_at
    meas tran far_low find v(blb15) at=$&sae_at
    let sign = 2*pattern/65535 - 1
    let near_split = (near_high - near_low)*sign
    let far_split = (far_high - far_low)*sign
    if near_split lt split_min
      let split_min = near_split
    end
    if far_split lt split_min
      let split_min = far_split
    end
  else
    let split_min = -1
  end
  let check = check + 1
end
echo "result_supply = $&supply"
echo "result_finished = $&finished"
echo "result_code_found = $&code_found"
echo "result_code = $&code"
echo "result_errors = $&errors"
echo "result_split = $&split_min"
.endc
"""


def simulate(folder, name, supply, temp, forced_code, control):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    forced = forced_code is not None
    bits = [(forced_code or 0) >> bit & 1 for bit in range(4)]
    body = SLICE.read_text().replace("$ROOT", str(ROOT))
    deck = "\n".join([
        f"cross_read: {name}",
        header,
        f'.include "{netlist}"',
        body,
        # the header's vdd is the corner's; the last .param wins
        f".param vdd={supply}",
        f".param forced={int(forced)} " + " ".join(f"force{bit}={value}" for bit, value in enumerate(bits)),
        control.format(saves=SAVES, temp=temp),
        ".end",
    ])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = dict(re.findall(r"(?m)^result_(\w+) = (\S+)", text))
    bad = [line for line in text.split("\n") if re.match(r"\s*(Error|Fatal)\b", line) or "mismatched" in line]
    if done.returncode or bad or "supply" not in found:
        sys.exit(f"cross_read: ngspice failed in {name} ({bad[0].strip() if bad else f'exit {done.returncode}'}); see {log}")
    values = {key: float(value) for key, value in found.items()}
    if abs(values["supply"] - supply) > 0.01:
        sys.exit(f"cross_read: vdd was {values['supply']} V in {name}, not {supply} V")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if temps != {float(temp)}:
        sys.exit(f"cross_read: {name} ran at {sorted(temps)} C, not {temp} C")
    return values


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    model = folder / "lamwell_cal.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(ROOT / "build" / "cal" / "lamwell_cal.vvp")
    total, split = 0, 1.0
    for calibrate_at, read_at in DIRECTIONS:
        cal_vdd, cal_temp = EXTREMES[calibrate_at]
        read_vdd, read_temp = EXTREMES[read_at]
        kept = simulate(folder, f"calibrate_{calibrate_at}", cal_vdd, cal_temp, None, CALIBRATE)
        code = int(kept["code"])
        read = simulate(folder, f"read_{read_at}", read_vdd, read_temp, code, READ)
        errors = int(read["errors"])
        # a slice that did not calibrate, or did not read with the kept code, has read nothing that counts
        if not kept["calibrated"] or not read["finished"] or not read["code_found"] or int(read["code"]) != code:
            errors = 32
        total += errors
        split = min(split, read["split"])
        print(f"code_{calibrate_at} = {code}")
        print(f"errors_cal_{calibrate_at} = {errors}")
        print(f"split_cal_{calibrate_at}_mv = {1000 * read['split']:.1f}")
    print(f"split_mv = {1000 * split:.1f}")
    print(f"bit_errors = {total}")


if __name__ == "__main__":
    main()
