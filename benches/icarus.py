# Icarus Verilog runs
import pathlib
import shutil
import subprocess


class IcarusError(Exception):
    pass


def _tool(name, log):
    path = shutil.which(name)
    if path is None:
        log.write_text(f"{name} not found on PATH\n")
        raise IcarusError(f"{name} not found on PATH (see {log})")
    return path


def build(sources, top, folder, name, includes=()):
    """Compile SOURCES with iverilog into FOLDER/NAME.vvp and return the image's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.build.log"
    image = folder / f"{name}.vvp"
    iverilog = _tool("iverilog", log)

    # Check the inputs first, so that a missing file names itself
    sources = [pathlib.Path(source).resolve() for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if not sources or missing:
        log.write_text("missing sources: " + (", ".join(missing) or "none given") + "\n")
        raise IcarusError(f"missing sources: {', '.join(missing) or 'none given'} (see {log})")

    command = [iverilog, "-g2012", "-s", top, "-o", str(image.resolve())]
    for include in includes:
        command.append(f"-I{pathlib.Path(include).resolve()}")
    command += [str(source) for source in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise IcarusError(f"iverilog failed with exit code {result.returncode} (see {log})")
    return image


def run(image, folder, name, plusargs=None):
    """Run a compiled image with vvp in FOLDER and return its log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    vvp = _tool("vvp", log)
    image = pathlib.Path(image).resolve()
    if not image.is_file():
        log.write_text(f"missing image {image}\n")
        raise IcarusError(f"missing image {image} (see {log})")

    command = [vvp, "-n", str(image)]
    for key, value in (plusargs or {}).items():
        command.append(f"+{key}" if value is None else f"+{key}={value}")
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)

    # Judge the run by its exit code, its error lines and its end
    if result.returncode != 0:
        raise IcarusError(f"vvp exited with code {result.returncode} (see {log})")
    errors = [line.strip() for line in result.stdout.splitlines() if line.lstrip().startswith(("FATAL", "ERROR"))]
    if errors:
        raise IcarusError(f"{errors[0]} (see {log})")
    if "$finish" not in result.stdout:
        raise IcarusError(f"the run ended without $finish (see {log})")
    return result.stdout
