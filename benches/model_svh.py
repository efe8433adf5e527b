#!/usr/bin/env python3
"""Write logic/analog_response_tt.svh from the pa_env parameters in a model bench log."""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^pa_env (\w+) (\S+)$")
NAMES = ([f"gain_db_{code}" for code in range(16)]
         + ["expansion", "a_half", "vsat_7", "vsat_11", "vsat_15", "smooth", "harm_7", "harm_11",
            "harm_15", "k_det", "a_det", "v_off"])


def parameters(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match[1] in found:
                raise ValueError(f"{match[1]} is given twice")
            found[match[1]] = float(match[2])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"the log gives no {', '.join(missing)}")
    return found


def header(values, source):
    lines = [f"// written by benches/model_svh.py from {source}",
             "// pa_env fitted by the model bench at tt"]
    body = [f"parameter real {name.upper()} = {values[name]:.6g}" for name in NAMES]
    return "\n".join(lines + [",\n".join(body), ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="command.log of a model run at tt")
    parser.add_argument("run", help="what made the log, for the header")
    parser.add_argument("--out", type=Path, default=Path("logic/analog_response_tt.svh"))
    options = parser.parse_args()
    try:
        values = parameters(options.log.read_text())
    except (OSError, ValueError) as error:
        print(f"model_svh: {error}", file=sys.stderr)
        return 1
    options.out.write_text(header(values, options.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
