"""Writes model/estimates.toml from the plain runs of the model testbench: python3 model/estimates.py"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HEADER = """# figures that a sampled run of the model bench takes from the plain run of its corner; each
# corner's section is the estimates.toml that `signoff sim signoff/dsm.toml model --corner CORNER
# --samples 0` writes in its run folder, copied here unchanged by model/estimates.py
"""


def main():
    run = subprocess.run(["signoff", "sim", "signoff/dsm.toml", "model", "--corner", ",".join(CORNERS), "--samples", "0",
                          "-j", str(len(CORNERS))], cwd=ROOT, capture_output=True, text=True)
    sections = []
    for corner in CORNERS:
        written = ROOT / "build" / "signoff" / "dsm.sim.model" / "spec" / "model" / corner / "estimates.toml"
        if run.returncode or not written.exists():
            sys.exit(f"plain model run at {corner} failed:\n{run.stdout}{run.stderr}")
        sections.append(written.read_text())
    (ROOT / "model" / "estimates.toml").write_text(HEADER + "\n" + "\n".join(sections))


if __name__ == "__main__":
    main()
