#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim_bench import BenchError, deck, pick, signoff_paths, simulate  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim.isora_trim import NOMINAL_CODE, TARGET_V  # noqa: E402

# Devices that keep their mismatch draw in each split run, by subcircuit
KEEP = {
    "pair": {"error_amp": {"XMA", "XMB", "XM3", "XM4"}},
    "divider": {"divider": None},
}
RESISTOR = re.compile(r"\brppd\b", re.I)
DRAWN = re.compile(r"\s(sg13_(hv|lv)_(nmos|pmos)|rppd|rsil|rhigh|cap_cmim)\s", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def quiet_netlist(text, keep):
    """The netlist with mm_ok=0 on every instance outside keep; keep maps subcircuit to names, None for its resistors."""
    lines = []
    found = set()
    block = None
    for line in text.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            block = opened.group(1).lower()
        elif ENDS.match(line):
            block = None
        elif block and re.match(r"^x", line, re.I) and DRAWN.search(line):
            if line.rstrip().endswith("\\") or re.match(r"^\+", line):
                raise BenchError(f"continued instance line: {line[:80]}")
            name = line.split()[0].upper()
            kept = block in keep and (name in keep[block] if keep[block] is not None else bool(RESISTOR.search(line)))
            if kept:
                found.add((block, name))
            elif re.search(r"\bmm_ok\s*=", line, re.I):
                raise BenchError(f"instance already sets mm_ok: {line[:80]}")
            else:
                line = f"{line} mm_ok=0"
        elif re.match(r"^\+", line):
            raise BenchError(f"continuation line: {line[:80]}")
        lines.append(line)

    for block, names in keep.items():
        wanted = {(block, name) for name in names} if names is not None else None
        if wanted is not None and not wanted <= found:
            raise BenchError(f"{block} lacks {sorted(name for _, name in wanted - found)}; the split needs the schematic")
        if wanted is None and not any(each[0] == block for each in found):
            raise BenchError(f"{block} has no resistors; the split needs the schematic")
    return "\n".join(lines) + "\n"


def figures(runs):
    """Output error at code 16 for each run, and the load regulation of the run with every mismatch."""
    result = {}
    for name, found in runs.items():
        light, heavy = pick(found, NOMINAL_CODE)
        result[f"offset_{name}_mv"] = ((light + heavy) / 2 - TARGET_V) * 1e3
    light, heavy = pick(runs["all"], NOMINAL_CODE)
    result["load_shift_mv"] = (heavy - light) * 1e3
    return result


def main():
    header, netlist, folder = signoff_paths("error_split")
    regulator = Path("spice/isora.spice").resolve()

    try:
        text = netlist.read_text()
        runs = {"all": simulate(deck(header, netlist, regulator, NOMINAL_CODE, NOMINAL_CODE), "split_all", folder)}
        for name, keep in KEEP.items():
            quiet = folder / f"cells_{name}.spice"
            quiet.write_text(quiet_netlist(text, keep))
            runs[name] = simulate(deck(header, quiet, regulator, NOMINAL_CODE, NOMINAL_CODE), f"split_{name}", folder)
        results = figures(runs)
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"error_split: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
