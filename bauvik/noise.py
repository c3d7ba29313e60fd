"""Input-referred noise of the sampler and stage 1, an estimate from computed kT/C plus .noise.

ngspice has no periodic noise analysis, so the sampled noise is 2kT/(alpha C_s) for each stage,
with C_s the sampling capacitance per side, from the netlist's MIM units evaluated by the kit's
model at the corner, and the residue amplifier's noise is the output noise of a .noise run in
the amplify phase divided by the stage gain. Run as a command bench: it reads $SIGNOFF_HEADER
and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"
ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("gain", "alpha", "cunit1", "cunit2")


class NoiseError(RuntimeError):
    pass


def logical_lines(netlist):
    """Netlist lines with continuations joined; comment lines kept as they are."""
    lines = []
    for raw in netlist.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def subcircuit(netlist, name):
    """Ports and body lines of one .subckt, comments dropped."""
    body, ports, inside = [], None, False
    for line in logical_lines(netlist):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, body
        if inside:
            body.append(text)
    raise NoiseError(f"subcircuit {name} not found in the netlist")


def sampling_units(netlist, cell, plate):
    """(w, l) of every MIM unit of `cell` whose top plate is on net `plate`."""
    units = []
    for line in subcircuit(netlist, cell)[1]:
        words = line.lower().split()
        if not words[0].startswith("x") or MIM not in words or words[1] != plate:
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.e+-]+)", line.lower()))
        try:
            units.append((float(sizes["w"]), float(sizes["l"])))
        except (KeyError, ValueError):
            raise NoiseError(f"{cell}: MIM unit without a plain w and l: {line}") from None
    if not units:
        raise NoiseError(f"{cell}: no MIM unit on net {plate}")
    return units


def with_top_plate_bias(netlist):
    """The netlist with two noiseless 1 GOhm resistors from s1_core's top plates to vcmt."""
    lines, inside, done = [], False, False
    for line in logical_lines(netlist):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "s1_core"
        if inside and words and words[0].lower().startswith(".ends"):
            lines += ["rnoise_dc_p tp vcmt 1e9 noisy=0", "rnoise_dc_n tn vcmt 1e9 noisy=0"]
            inside, done = False, True
        lines.append(line)
    if not done:
        raise NoiseError("subcircuit s1_core not found in the netlist")
    return "\n".join(lines) + "\n"


def integrated_power(path):
    """Integral over frequency of the squared density in a two-column wrdata file, V^2."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not two numbers: {line!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)) or density < 0:
            raise NoiseError(f"{path}:{number}: bad density {line!r}")
        rows.append((frequency, density))
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    return sum((f2 - f1) * (d1 * d1 + d2 * d2) / 2 for (f1, d1), (f2, d2) in zip(rows, rows[1:]))


def sampled_noise(temperature_c, capacitance, alpha):
    """Differential input-referred variance of one bottom-plate sampling stage, V^2."""
    if not capacitance > 0 or not 0 < alpha <= 1:
        raise NoiseError(f"bad sampling capacitance {capacitance} or alpha {alpha}")
    return 2 * BOLTZMANN * (temperature_c + 273.15) / (alpha * capacitance)


def read_figures(text, names=FIGURES):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"ngspice printed {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError("ngspice did not print " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise NoiseError("ngspice printed a non-finite " + ", ".join(bad))
    return values


def deck(header, netlist, unit1, unit2):
    stage2 = (ROOT / "assembly" / "stage2.spice").read_text()
    fixture = (ROOT / "benches" / "noise_fixture.spice").read_text()
    return "\n".join([
        "Bauvik stage-1 noise in the amplify phase",
        header.rstrip(),
        with_top_plate_bias(netlist).rstrip(),
        stage2.rstrip(),
        f".param unitw1={unit1[0]} unitl1={unit1[1]} unitw2={unit2[0]} unitl2={unit2[1]}",
        fixture.rstrip(),
        ".end",
    ]) + "\n"


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    temperature = float(environment["SIGNOFF_TEMP"])

    stage1 = sampling_units(netlist, "s1_core", "tp")
    stage1_n = sampling_units(netlist, "s1_core", "tn")
    stage2 = sampling_units(netlist, "s2_array", "tp")
    if sorted(stage1) != sorted(stage1_n):
        raise NoiseError("the two sides of the stage-1 array differ")
    if len(set(stage1)) != 1 or len(set(stage2)) != 1:
        raise NoiseError("each array must be built from one unit size")

    path = folder / "noise.sp"
    path.write_text(deck(header, netlist, stage1[0], stage2[0]))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise NoiseError(f"ngspice failed, see {folder / 'noise.log'}")
    figures = read_figures(result.stdout)

    gain, alpha = abs(figures["gain"]), abs(figures["alpha"])
    if gain < 1:
        raise NoiseError(f"stage gain {gain:.3f} is too small to refer noise to the input")
    stage1_c = len(stage1) * figures["cunit1"]
    stage2_c = len(stage2) * figures["cunit2"]

    # Stage 2's alpha is taken equal to stage 1's, because its array and amplifier are scaled copies.
    sampled = sampled_noise(temperature, stage1_c, alpha) + sampled_noise(temperature, stage2_c, alpha) / gain**2
    amplifier = integrated_power(folder / "noise_spectrum.txt") / gain**2
    return {
        "input_uv": 1e6 * math.sqrt(sampled + amplifier),
        "sampled_uv": 1e6 * math.sqrt(sampled),
        "amplifier_uv": 1e6 * math.sqrt(amplifier),
        "gain": gain,
        "alpha": alpha,
    }


def main():
    try:
        figures = run(os.environ)
    except (KeyError, OSError, ValueError, NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print("Input noise is an estimate: computed kT/C of the sampled capacitances plus .noise of A1.")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
