"""Icarus Verilog runs for the logic benches."""

import re
import subprocess
from pathlib import Path

from segloc.sim import ROOT, SimulationError, values

ERRORS = re.compile(r"^\s*(error|fatal)\b|^VCD warning|^ERROR:", re.I | re.M)


def compile_image(sources, image, minutes=2):
    """Compile SystemVerilog sources, paths relative to the project's root, into a vvp image."""
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("iverilog is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"iverilog ran past {minutes} minutes on {image.name}") from error
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on {image.name}:\n{done.stdout}{done.stderr}")


def run(image, finished, arguments=(), minutes=10):
    """Run a vvp image in its own folder and return its output, which must end with the line
    finished. An error line, a non-zero exit or a missing finished line raises."""
    image = Path(image)
    log = image.with_suffix(".log")
    try:
        done = subprocess.run(["vvp", "-n", image.name, *arguments], cwd=image.parent, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("vvp is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{image.name} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{image.name}: vvp exit code {done.returncode}; see {log}")
    if found := ERRORS.search(text):
        raise SimulationError(f"{image.name}: '{found[0].strip()}'; see {log}")
    if finished not in text.split("\n"):
        raise SimulationError(f"{image.name} did not finish; see {log}")
    return text


def figures(text, names):
    """{name: value} of the figure lines that a bench must print. A missing one raises."""
    found = values(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figure lines missing: {', '.join(missing)}")
    return {name: found[name] for name in names}
