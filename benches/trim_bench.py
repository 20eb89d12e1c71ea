#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim.isora_trim import NOMINAL_CODE, TARGET_V, trim_code  # noqa: E402

TRIM_TEMP = 27
TRIM_VDD = 1.65
LOADS = (1e-4, 1e-2)
STEP_CODES = (NOMINAL_CODE - 1, NOMINAL_CODE + 1)

# Every line that voids a run, as in the sign-off tool's own log check
LOG_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
    r"^too (few|many) parameters for subcircuit",
    re.I | re.M)
POINT = re.compile(r"^point (\S+) (\S+)\s*\n\s*point_vout\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def trim_header(text, temp, vdd):
    """The header with its temperature and supply replaced; models, seed and other lines unchanged."""
    lines = []
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.I):
            continue
        if re.match(r"\s*\.param\b", line, re.I):
            line = re.sub(r"\s*\bvdd\s*=\s*\S+", "", line, flags=re.I)
            if not line.split()[1:]:
                continue
        lines.append(line)
    if not any(re.match(r"\s*\.options?\s.*\bseed\s*=", line, re.I) for line in lines):
        raise BenchError("the header has no seed line")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def deck(header, netlist, regulator, first_code, last_code):
    sweep = f"dc Vload {LOADS[0]} {LOADS[1]} {LOADS[1] - LOADS[0]}"
    if last_code != first_code:
        sweep += f" Vcode {first_code} {last_code} 1"
    pins = "\n".join(
        f"Btrim{bit} trim{bit} 0 V = v(vin) * (floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))"
        for bit in range(5))
    return f"""* isora trim
.include {header}
.include {netlist}
.include {regulator}
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
Vsupply supply 0 {{vdd}}
Rsupply supply vin 0.5
Vref refsource 0 0.5
Rref refsource vref 10k

* TRIM CODE
Vcode code 0 {first_code}
{pins}

* LOAD
* The sink folds back below 50 mV so an unpowered output can't be pulled negative.
Vload loadset 0 {LOADS[0]}
Bload vout 0 I = v(loadset) * tanh(max(v(vout), 0) / 0.05)

Xdut vin 0 vout vref trim4 trim3 trim2 trim1 trim0 isora

.control
set num_threads=1
set numdgt=10
{sweep}
let point = 0
while point < length(v(vout))
  let point_code = v(code)[point]
  let point_load = v(loadset)[point]
  let point_vout = v(vout)[point]
  echo "point $&point_code $&point_load"
  print point_vout
  let point = point + 1
end
.endc
.end
"""


def check_log(text):
    for line in text.splitlines():
        if LOG_ERROR.search(line):
            raise BenchError(f"ngspice: {line.strip()[:200]}")


def points(log):
    """VOUT by (code, load) from a run's log."""
    check_log(log)
    found = {}
    for code, load, vout in POINT.findall(log):
        try:
            code, load, vout = float(code), float(load), float(vout)
        except ValueError:
            raise BenchError(f"garbled point {code} {load} {vout}") from None
        if not all(map(math.isfinite, (code, load, vout))) or code != round(code):
            raise BenchError(f"garbled point {code} {load} {vout}")
        found[int(code), round(load, 9)] = vout
    return found


def pick(found, code):
    """VOUT at both loads for one code; a missing point is an error."""
    try:
        return [found[code, round(load, 9)] for load in LOADS]
    except KeyError:
        raise BenchError(f"no VOUT at code {code} for every load") from None


def simulate(text, name, folder):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    messages_path = folder / f"{name}.err"
    deck_path.write_text(text)

    # Keep stderr apart, since its notes can land in the middle of a printed value
    with log_path.open("w") as log, messages_path.open("w") as messages:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=messages)
    check_log(messages_path.read_text(errors="replace"))
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode}, see {log_path}")
    return points(log_path.read_text(errors="replace"))


def mean_vout(found, code):
    return sum(pick(found, code)) / len(LOADS)


def measured_step(found):
    low, high = STEP_CODES
    return (mean_vout(found, high) - mean_vout(found, low)) / (high - low)


def figures(deck_a, code, deck_b):
    return {
        "trimmed_error_mv": max(abs(vout - TARGET_V) for vout in pick(deck_b, code)) * 1e3,
        "untrimmed_offset_mv": (mean_vout(deck_a, NOMINAL_CODE) - TARGET_V) * 1e3,
        "trim_code": code,
    }


def signoff_paths(bench):
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return tuple(Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set")


def main():
    header, netlist, folder = signoff_paths("trim_bench")
    regulator = Path("spice/isora.spice").resolve()

    try:
        header_text = header.read_text()
        if not netlist.read_text().strip():
            raise BenchError(f"{netlist} is empty")
        if not regulator.is_file():
            raise BenchError(f"{regulator} is missing")

        # TRIM AT 27 C AND 1.65 V
        trim_path = folder / "trim_header.spice"
        trim_path.write_text(trim_header(header_text, TRIM_TEMP, TRIM_VDD))
        deck_a = simulate(deck(trim_path, netlist, regulator, *STEP_CODES), "trim_a", folder)
        step = measured_step(deck_a)
        code = trim_code(mean_vout(deck_a, NOMINAL_CODE), step=step)

        # CHECK AT THE CORNER
        deck_b = simulate(deck(header, netlist, regulator, code, code), "trim_b", folder)
        results = figures(deck_a, code, deck_b)
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"trim_bench: {error}")

    summary = [f"step_mv = {step * 1e3:.4f}"]
    summary += [f"code{each}_vout = {pick(deck_a, each)}" for each in sorted((NOMINAL_CODE, *STEP_CODES))]
    (folder / "trim_summary.txt").write_text("\n".join(summary) + "\n")
    print(f"trimmed_error_mv = {results['trimmed_error_mv']:.4f}")
    print(f"untrimmed_offset_mv = {results['untrimmed_offset_mv']:.4f}")
    print(f"trim_code = {results['trim_code']}")


if __name__ == "__main__":
    main()
