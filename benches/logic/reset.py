import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def parse_unknown(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(found)}")
    return int(found[0])


def sources():
    files = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    return files + [str(ROOT / "benches/logic/tb_reset.sv")]


def simulate(work, files):
    binary = work / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *files],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    (work / "tb_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(argv):
    work = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
    if not work:
        print("usage: reset.py DIR (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    text = simulate(work, sources())
    unknown = parse_unknown(text)
    for line in text.splitlines():
        if not FIGURE.match(line) and "$finish" not in line:
            print(line)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
