#!/usr/bin/env python3
"""Lumped two-port model of a square spiral inductor, written as a SPICE subcircuit.

The element equations follow "Spiral Inductor Design" (ELEC-853 course wiki page),
sections Inductance, Ohmic Resistance, Capacitances, Substrate and Patterned ground
shields. The inductance is the modified Wheeler expression of S. Mohan et al., Simple
Accurate Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State
Circuits, October 1999.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12


class ConfigError(Exception):
    pass


def _number(table, section, key, positive=True):
    if key not in table:
        raise ConfigError(f"missing key {section}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{section}.{key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ConfigError(f"{section}.{key} is not finite")
    if positive and value <= 0:
        raise ConfigError(f"{section}.{key} must be positive, got {value}")
    return float(value)


def _section(config, name):
    if name not in config:
        raise ConfigError(f"missing section [{name}]")
    if not isinstance(config[name], dict):
        raise ConfigError(f"[{name}] is not a table")
    return config[name]


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no such file: {path}")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    return config


def geometry(config):
    """Turns, outer and inner diameter, width and winding length, in SI units."""
    table = _section(config, "geometry")
    turns = _number(table, "geometry", "turns")
    outer = _number(table, "geometry", "outer_um") * 1e-6
    width = _number(table, "geometry", "width_um") * 1e-6
    spacing = _number(table, "geometry", "spacing_um") * 1e-6
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        raise ConfigError("geometry leaves no hollow centre (inner diameter <= 0)")
    # mean turn of a square winding is 4 (Dout + Din) / 2
    length = 2 * turns * (outer + inner)
    return {"turns": turns, "outer": outer, "inner": inner, "width": width,
            "spacing": spacing, "length": length}


def elements(config):
    """Element values of the lumped model at the analysis frequency and nominal temperature."""
    shape = geometry(config)
    metal = _section(config, "metal")
    dielectric = _section(config, "dielectric")
    substrate = _section(config, "substrate")
    shield = _section(config, "shield")
    analysis = _section(config, "analysis")

    sheet = _number(metal, "metal", "sheet_mohm") * 1e-3
    thickness = _number(metal, "metal", "thickness_nm") * 1e-9
    tc1 = _number(metal, "metal", "tc1_ppm", positive=False) * 1e-6
    permittivity = _number(dielectric, "dielectric", "permittivity")
    crossunder = _number(dielectric, "dielectric", "crossunder_nm") * 1e-9
    layers = dielectric.get("below_nm")
    if not isinstance(layers, list) or not layers:
        raise ConfigError("dielectric.below_nm must be a non-empty list of thicknesses")
    below = 0.0
    for index, layer in enumerate(layers):
        below += _layer(layer, index)
    below *= 1e-9
    go = _number(substrate, "substrate", "go_s_per_um2") * 1e12
    co_bare = _number(substrate, "substrate", "co_ff_per_um2") * 1e-15 * 1e12
    co_shield = _number(shield, "shield", "co_ff_per_um2") * 1e-15 * 1e12
    poly = _number(shield, "shield", "thickness_nm") * 1e-9
    if co_shield >= co_bare:
        raise ConfigError("shield.co_ff_per_um2 must be below substrate.co_ff_per_um2")
    oxide = below - poly
    if oxide <= 0:
        raise ConfigError("shield is thicker than the stack below the spiral")
    frequency = _number(analysis, "analysis", "frequency_ghz") * 1e9

    turns, outer, inner = shape["turns"], shape["outer"], shape["inner"]
    width, length = shape["width"], shape["length"]

    # inductance
    psi = (outer - inner) / (outer + inner)
    inductance = 1.17 * MU0 * turns**2 * (outer + inner) / (1 + 2.75 * psi)

    # ohmic resistance with skin depth
    resistivity = sheet * thickness
    skin = math.sqrt(resistivity / (math.pi * frequency * MU0))
    resistance = length * resistivity / (width * skin * (1 - math.exp(-thickness / skin)))

    # capacitances
    permittivity *= EPSILON0
    cox = width * length * permittivity / oxide
    cp = turns * width**2 * permittivity / crossunder

    # substrate under the patterned shield
    area = width * length
    rsub = 2 / (area * go)
    csub = area * co_shield / 2

    return {"L": inductance, "Rs": resistance, "Cp": cp, "Cox": cox, "Rsub": rsub,
            "Csub": csub, "tc1": tc1, "frequency": frequency, "skin": skin,
            "inner": inner, "length": length}


def _layer(value, index):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"dielectric.below_nm[{index}] is not a number: {value!r}")
    if value <= 0:
        raise ConfigError(f"dielectric.below_nm[{index}] must be positive, got {value}")
    return float(value)


def admittance(values, frequency):
    """Two-port Y matrix of the model, shape (..., 2, 2)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    series = 1j * omega * values["Cp"] + 1 / (values["Rs"] + 1j * omega * values["L"])
    # written so that rsub = 0 or cox = 0 stays finite
    substrate = values["Rsub"] / (1 + 1j * omega * values["Rsub"] * values["Csub"])
    oxide = 1j * omega * values["Cox"] / 2
    shunt = oxide / (1 + oxide * substrate)
    y = np.empty(omega.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = shunt + series
    y[..., 1, 1] = shunt + series
    y[..., 0, 1] = -series
    y[..., 1, 0] = -series
    return y


def port_impedance(values, frequency):
    """Z11 with port 2 grounded."""
    return 1 / admittance(values, frequency)[..., 0, 0]


def quality(values, frequency):
    z = port_impedance(values, frequency)
    return float(z.imag / z.real)


def self_resonance(values, low=1e8, high=1e12):
    """Lowest frequency where Im Z11 (port 2 grounded) falls through zero.

    The sign of Im Z11 is that of -Im Y11, which stays finite at resonance.
    """
    grid = np.geomspace(low, high, 4001)
    susceptance = admittance(values, grid)[:, 0, 0].imag
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if crossings.size == 0:
        raise ValueError("no self-resonance below %.3g Hz" % high)
    below, above = grid[crossings[0]], grid[crossings[0] + 1]
    for _ in range(80):
        middle = math.sqrt(below * above)
        if admittance(values, middle)[0, 0].imag < 0:
            below = middle
        else:
            above = middle
    return math.sqrt(below * above)


def fit_series(frequency, y12):
    """Rs, L and Cp from -Y12 = j w Cp + 1/(Rs + j w L) over several frequencies.

    Multiplied out, the relation is linear in Rs, L, Cp Rs and Cp L, so one linear
    least-squares solve over every frequency gives all three.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    series = -np.asarray(y12, dtype=complex)
    if omega.size < 2:
        raise ValueError("the fit needs at least two frequencies")
    columns = np.stack([series, 1j * omega * series, -1j * omega,
                        omega**2 + 0j], axis=-1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(omega.size), np.zeros(omega.size)])
    # the columns span some twenty decades, so they are normalised before the solve
    scale = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
    rs, inductance, _, cp_l = solution
    return {"Rs": float(rs), "L": float(inductance), "Cp": float(cp_l / inductance)}


def _si(value):
    prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]
    for scale, prefix in reversed(prefixes):
        if abs(value) >= scale:
            return f"{value / scale:.4g}{prefix}"
    return f"{value / 1e-15:.4g}f"


def netlist(values, report, config_name):
    rsub, csub = values["Rsub"], values["Csub"]
    lines = [
        f"* generated by spiral/generate.py from {config_name}, do not edit",
        f"* L = {values['L'] * 1e9:.3f} nH, Q = {report['q']:.2f} at "
        f"{values['frequency'] / 1e9:.2f} GHz, self-resonance {report['srf'] / 1e9:.2f} GHz",
        "",
        ".subckt spiral p1 p2 sub",
        f"ls p1 mid {_si(values['L'])}",
        f"rs mid p2 {values['Rs']:.5g} tc1={values['tc1']:.4g}",
        f"cp p1 p2 {_si(values['Cp'])}",
        "",
        "* oxide and substrate at each port",
        f"cox1 p1 s1 {_si(values['Cox'] / 2)}",
        f"rsub1 s1 sub {rsub:.5g}",
        f"csub1 s1 sub {_si(csub)}",
        f"cox2 p2 s2 {_si(values['Cox'] / 2)}",
        f"rsub2 s2 sub {rsub:.5g}",
        f"csub2 s2 sub {_si(csub)}",
        ".ends spiral",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the lumped spiral inductor model")
    parser.add_argument("config", help="spiral geometry and metal stack (TOML)")
    parser.add_argument("-o", "--output", required=True, help="SPICE subcircuit to write")
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        values = elements(config)
    except ConfigError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        return 2

    report = {"q": quality(values, values["frequency"]), "srf": self_resonance(values)}
    # the header names the input relative to the working folder so that rebuilds match
    name = Path(args.config)
    if name.is_absolute():
        try:
            name = name.relative_to(Path.cwd())
        except ValueError:
            pass
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist(values, report, name.as_posix()))

    print(f"L = {values['L'] * 1e9:.3f} nH")
    print(f"Rs = {values['Rs']:.3f} ohm")
    print(f"Q at {values['frequency'] / 1e9:.2f} GHz = {report['q']:.2f}")
    print(f"self-resonance = {report['srf'] / 1e9:.2f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
