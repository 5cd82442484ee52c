# Icarus Verilog runner

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches"


class IcarusError(RuntimeError):
    pass


def rtl_sources(rtl=RTL):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise IcarusError(f"no SystemVerilog sources in {rtl}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"{name} is not on the PATH")
    return path


def compile_sources(sources, top, folder, name, timeout=300):
    """Compile the sources with iverilog -g2012 into folder/name, with top as the root module."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / name
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", top] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"iverilog timed out after {timeout} s on {top}") from None
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise IcarusError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return image


def run(sources, top, folder, name, arguments=(), timeout=300):
    """Compile the sources with iverilog -g2012 and run top in vvp; returns the printed lines."""
    folder = Path(folder).resolve()
    image = compile_sources(sources, top, folder, name, timeout)

    # Simulate
    command = [tool("vvp"), "-n", str(image)] + [str(argument) for argument in arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"vvp timed out after {timeout} s on {top}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"vvp failed on {top} with exit code {result.returncode}:\n{result.stderr}")
    if result.stderr.strip():
        raise IcarusError(f"vvp wrote errors on {top}:\n{result.stderr}")
    return result.stdout.splitlines()
