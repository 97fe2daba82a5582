"""Write doc/datasheet.md and its curves from the last sign-off runs and the last model run."""

import argparse
import csv
import math
import os
import subprocess
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rufsdm import blocks, model, noise, spectrum, sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CORNER_TEXT = {
    "tt": "tt, 1.2 V, 27 C",
    "ss_cold": "ss, 1.08 V, -20 C",
    "ss_hot": "ss, 1.08 V, 85 C",
    "ff_hot": "ff, 1.32 V, 85 C",
}

# what each bench simulates
SOURCE = {
    "model": "model",
    "modulator": "transistors, extracted core",
    "ota_ac": "extracted",
    "int1_loop": "extracted",
    "int2_loop": "schematic, extracted first integrator as load",
    "noise": "extracted (estimate)",
    "cmfb_start": "transistors, extracted core",
    "offset": "transistors, extracted core",
    "bias_start": "schematic",
    "clockgen_tr": "schematic",
    "comparator_tr": "schematic",
    "comparator_offset": "schematic",
    "chop_offset": "transistors, extracted core",
    "chop_resolution": "transistors, extracted core",
    "chop_mode": "transistors, extracted core",
    "chopper_ron": "schematic",
    "decim": "RTL",
    "decim_flow": "routed standard cells",
}

PINS = [
    ("VDD", "supply", "1.08 to 1.32 V"),
    ("VSS", "supply", "ground"),
    ("CLK", "input", "256 kHz clock, phase 1 while high"),
    ("CHOP", "input", "static, high to chop the first amplifier at fs/2, low to hold the choppers through"),
    ("INP, INN", "analog input", "+-0.5 V differential full scale at 0.6 V common mode"),
    ("REFP, REFN", "analog input", "0.85 V and 0.35 V, 0.5 V differential reference"),
    ("BS", "output", "bitstream, high for a decision of +1, valid from just after the rising edge of CLK"),
]

DECIMATOR_PORTS = [
    ("clk", "input", "the modulator clock, 256 kHz"),
    ("rst_n", "input", "asynchronous reset, active low"),
    ("bs", "input", "bitstream, registered on the falling edge of clk"),
    ("data[21:0]", "output", "sinc3 word, zero input reads 2^20 and full scale 2^21"),
    ("valid", "output", "high for one clk cycle with each word, every 128 cycles"),
]


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of a values.csv as {row: {where: (value, unit, netlist)}}."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run the sign-off first")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            table.setdefault(record["row"], {})[record["where"]] = (value, record["unit"], record["netlist"])
    if not table:
        raise DatasheetError(f"{path} holds no rows")
    return table


def read_rows(path):
    """Row names, limits and descriptions from a limits or configuration file."""
    import tomllib

    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for row in data.get("spec", []):
        limit = []
        if "min" in row:
            limit.append(f"at least {row['min']:g}")
        if "max" in row:
            limit.append(f"at most {row['max']:g}")
        if row.get("stretch"):
            limit.append("reported" if not limit else "stretch")
        rows.append((row["name"], row["figure"].split(".")[0], row.get("about", row["name"]), ", ".join(limit),
                     row.get("unit", "")))
    return rows


def commit_of(build):
    tree = os.path.dirname(os.path.abspath(build))
    result = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"{tree} is not a git checkout, so the run cannot be named")
    return result.stdout.strip()


def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def characteristics(rows, values):
    lines = ["| Parameter | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, bench, about, limit, unit in rows:
        if name not in values:
            continue
        measured = values[name]
        cells = []
        for corner in CORNERS:
            # a mismatch row's place reads "tt, sigma of 30 samples"
            found = [v for where, (v, _, _) in measured.items() if where.replace(",", " ").split()[0] == corner]
            cells.append(number(found[0]) if found else "")
        lines.append(f"| {about} | {limit} | {unit} | " + " | ".join(cells) + f" | {SOURCE.get(bench, 'schematic')} |")
    return "\n".join(lines)


def printed(folder, name):
    """A figure that a run printed as 'name = number', from its log."""
    for log in ("run.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            with open(path) as handle:
                text = handle.read()
            try:
                return blocks.printed(text, name)
            except blocks.BlockError:
                continue
    raise DatasheetError(f"{name} is not printed once in {folder}")


def power_table(values, spec):
    vdd = 1.2
    try:
        total = values["power"]["tt"][0]
        bias = values["bias_supply"]["tt"][0] * vdd
        comparator = values["comparator_power"]["tt"][0]
    except KeyError as error:
        raise DatasheetError(f"power row {error} is missing from the sign-off values") from None
    ota = printed(os.path.join(spec, "ota_ac", "tt"), "idd_ua") * vdd
    rest = total - 2 * ota - bias - comparator
    rows = [("Amplifiers, two", 2 * ota, "ota_ac supply current"),
            ("Bias and dividers", bias, "bias_start supply current"),
            ("Comparator", comparator, "comparator_tr"),
            ("Clock generator and switch drive", rest, "modulator total less the rows above"),
            ("Total", total, "modulator bench")]
    lines = ["| Block | Power at tt (uW) | From |", "|---|---|---|"]
    lines += [f"| {block} | {power:.2f} | {source} |" for block, power, source in rows]
    return "\n".join(lines)


def spectrum_plot(bits, tone_bin, path, caption):
    samples = spectrum.read_bitstream(bits)
    result = spectrum.analyse(samples, tone_bin)
    power = spectrum.power_spectrum(samples)
    count = len(samples)
    freq = [k * spectrum.CLOCK_HZ / count for k in range(len(power))]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(freq[1:], [10 * math.log10(max(p, 1e-30)) for p in power[1:]], linewidth=0.5)
    axis.axvline(spectrum.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(1, spectrum.CLOCK_HZ / 2)
    axis.set_ylim(-180, 0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS per bin)")
    axis.set_title(f"model, -6 dBFS, SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    axis.text(0.01, 0.02, caption, transform=axis.transAxes, fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return result


def sweep_plot(sweep_csv, overload_dbfs, path, caption):
    levels, sndr = [], []
    with open(sweep_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            levels.append(float(record["level_dbfs"]))
            sndr.append(float(record["sndr_db"]))
    if not levels:
        raise DatasheetError(f"{sweep_csv} holds no levels")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(levels, sndr, marker="o", markersize=3)
    axis.axvline(overload_dbfs, color="grey", linestyle="--", linewidth=0.8)
    axis.text(overload_dbfs, min(sndr), f"overload level\n{overload_dbfs:g} dBFS ", fontsize=7, va="bottom",
              ha="right")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("model, SNDR against input level", fontsize=9)
    axis.text(0.01, 0.92, caption, transform=axis.transAxes, fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return max(zip(sndr, levels))


def levels(model_dir):
    """The overload level and the stability limit that make model's sweep wrote, in dBFS."""
    path = os.path.join(model_dir, sweep.RESULTS)
    try:
        with open(path) as handle:
            text = handle.read()
        return blocks.printed(text, "overload_dbfs"), blocks.printed(text, "stability_limit_dbfs")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; run make model first") from None
    except blocks.BlockError as error:
        raise DatasheetError(f"{path}: {error}") from None


def stability_text(limit_dbfs):
    """The stability limit and what it is, for the curves section."""
    grid, seeds, tones = sweep.STABILITY_DBFS, sweep.STABILITY_SEEDS, sweep.STABILITY_TONES_HZ
    top = ", the top of the grid" if limit_dbfs == max(grid) else ""
    text = (f"The stability limit is {limit_dbfs:g} dBFS{top}. At each level from {min(grid):g} to "
            f"{max(grid):g} dBFS in {grid[1] - grid[0]:g} dB steps the model runs {len(seeds) * len(tones)} "
            f"records of 2^{sweep.RECORD.bit_length() - 1} cycles, noise seeds "
            f"{', '.join(map(str, seeds[:-1]))} and {seeds[-1]} each with tones near "
            f"{', '.join(f'{hz:g}' for hz in tones[:-1])} and {tones[-1]:g} Hz; the limit is the highest "
            "level up to which every run stays bounded, that is nothing clips and both integrators' largest "
            "swings, phase-2 kick included, stay within their clipping levels.")
    return textwrap.fill(text, 100)


TRANSFER = [("transfer_gain_error", "gain error", 100, "%"), ("transfer_c2", "second order, c2", 1, "1/V"),
            ("transfer_c2_se", "c2, standard error", 1, "1/V"), ("transfer_c3", "third order, c3", 1, "1/V^2"),
            ("transfer_c3_se", "c3, standard error", 1, "1/V^2"), ("transfer_hd2_dbc", "HD2 at -6 dBFS", 1, "dBc"),
            ("transfer_hd3_dbc", "HD3 at -6 dBFS", 1, "dBc"), ("transfer_residual_uv", "fit residual, rms", 1, "uV")]
RESOLVED = {"transfer_hd2_dbc": "transfer_hd2_resolved", "transfer_hd3_dbc": "transfer_hd3_resolved"}


def transfer_cell(folder, name, scale):
    text = f"{printed(folder, name) * scale:.3g}"
    if name in RESOLVED and not printed(folder, RESOLVED[name]):
        return f"below {text}"
    return text


def transfer_table(spec):
    """The first integrator's static transfer at each corner, as the model bench printed it."""
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, text, scale, unit in TRANSFER:
        cells = [transfer_cell(os.path.join(spec, "model", corner), name, scale) for corner in CORNERS]
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def noise_plot(folder, path, caption):
    freq, psd = noise.read_spectrum(os.path.join(folder, "noise_amplifier.txt"))
    density_nv = [math.sqrt(p) * 1e9 for p in psd]  # read_spectrum gives V^2/Hz
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.loglog(freq, density_nv)
    axis.axvspan(noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ, color="grey", alpha=0.15)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV per root Hz")
    axis.set_title("first integrator, amplifier noise referred to the input (.noise, tt)", fontsize=9)
    axis.text(0.01, 0.02, caption, transform=axis.transAxes, fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return density_nv


def flow_summary(build):
    """The decimator flow's slack at each library, cells and area, as the flow script wrote them."""
    path = os.path.join(build, "signoff", "rufsdm", "spec", "decim_flow", "tt", "orfs", "summary.txt")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; run the sign-off first") from None
    wanted = ("slow: setup", "fast: setup", "cells ")
    found = [next((line for line in lines if line.startswith(start)), None) for start in wanted]
    if None in found:
        raise DatasheetError(f"{path} lacks one of {', '.join(wanted)}")
    return "\n".join(f"- {line}" for line in found)


def layout_table(build):
    """Outline area of each drawn cell, read from the GDS that layout/draw.py wrote."""
    from rufsdm import layout_rules

    lines = ["| Cell | Outline (um) | Area (um2) |", "|---|---|---|"]
    for cell in ("ota", "switchcap1"):
        try:
            layout = layout_rules.read_layout(os.path.join(build, "layout", f"{cell}.gds"))
        except layout_rules.LayoutRuleError as error:
            raise DatasheetError(str(error)) from None
        box = layout.top_cells()[0].dbbox()
        lines.append(f"| {cell} | {box.width():.1f} by {box.height():.1f} | {box.width() * box.height():,.0f} |")
    return "\n".join(lines)


def pending_items(path):
    items = []
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition("  ")
                items.append((key.strip(), reason.strip()))
    return items


def write(build, model_dir, doc, root):
    commit = commit_of(build)
    run = f"`make check` on commit {commit}"
    model_run = f"`make model` at tt on commit {commit_of(os.path.dirname(os.path.abspath(model_dir)))}"
    rufsdm_values = read_values(os.path.join(build, "signoff", "rufsdm", "spec", "values.csv"))
    core_values = read_values(os.path.join(build, "signoff", "core", "spec", "values.csv"))
    rows = read_rows(os.path.join(root, "signoff", "rufsdm.limits.toml")) + \
        read_rows(os.path.join(root, "signoff", "rufsdm.toml"))
    core_rows = read_rows(os.path.join(root, "signoff", "core.limits.toml"))

    tone_bin = spectrum.coherent_bin(250.0, 1 << 18)
    tone = spectrum_plot(os.path.join(model_dir, "tone.bits"), tone_bin, os.path.join(doc, "datasheet_spectrum.png"),
                         model_run)
    overload_dbfs, limit_dbfs = levels(model_dir)
    peak_sndr, peak_level = sweep_plot(os.path.join(model_dir, "sweep.csv"), overload_dbfs,
                                       os.path.join(doc, "datasheet_sndr.png"), model_run)
    try:
        dr_db = rufsdm_values["dynamic_range"]["tt"][0]
    except KeyError:
        raise DatasheetError("the dynamic_range row at tt is missing from the sign-off values") from None
    noise_plot(os.path.join(build, "signoff", "rufsdm", "spec", "noise", "tt"), os.path.join(doc, "datasheet_noise.png"),
               run)

    main_rows = [r for r in rows if r[1] not in ("decim", "decim_flow")]
    decim_rows = [r for r in rows if r[1] in ("decim", "decim_flow")]
    text = f"""# Rufsdm datasheet

This file is generated by `make datasheet` (rufsdm/datasheet.py) from {run} and from {model_run}.
Edit the generator, not this file.

## Description

Rufsdm is a second-order switched-capacitor delta-sigma modulator for the biopotential channel of a
wearable ECG and EEG chip, hard IP in IHP SG13G2 on 1.2 V sg13_lv transistors, cap_cmim capacitors and
rppd resistors. It converts a +-0.5 V differential input over a 1 kHz band with an oversampling ratio
of 128 at a 256 kHz clock, and delivers a one-bit stream to a sinc3 decimator by 128 that gives 22-bit
words at 2 kS/s. Both integrators are delaying, with distributed one-bit feedback (a1 = 1/5,
a2 = 1/4), bottom-plate sampling and switched-capacitor common-mode feedback.

With CHOP high, choppers at the first amplifier's inputs and outputs move its offset and flicker
noise to fs/2, where the loop keeps them out of the band, for channels where electrode offset and
drift below 1 Hz matter. With CHOP low they stay in their through position.

```
 INP,INN --1k-- switchcap1 -- chopper -- ota -- chopper --v1-- switchcap2 -- ota --v2-- comparator --> BS --> sinc3 --> DATA[21:0]
                ^ REFP, REFN  ^ chopper phases  ^              ^ DAC phases                            |
 CLK, CHOP --------------------------------------------------- clockgen <----------------------------- BS
 bias --> IB1, IB2, VCMI = VDD/4, VCMO = VDD/2
```

## Pins

| Pin | Type | Description |
|---|---|---|
""" + "\n".join(f"| {pin} | {kind} | {text} |" for pin, kind, text in PINS) + f"""

## Electrical characteristics

Corners: {", ".join(f"{c} ({CORNER_TEXT[c]})" for c in CORNERS)}. Mismatch figures are one sigma over
30 samples at tt. Every figure is from {run}. The source column says what was simulated: the
real-number model with block figures of the same corner, the transistors with the drawn first
integrator extracted, or schematics with estimated wire loads. Noise figures are estimates from
.noise and kT/C, because ngspice's devices are silent in transient.

{characteristics(main_rows, rufsdm_values)}

### Extracted first integrator

{characteristics([(n, b, a, lim, u) for n, b, a, lim, u in core_rows], core_values)}

## Power

{power_table(rufsdm_values, os.path.join(build, "signoff", "rufsdm", "spec"))}

## Curves

![Model output spectrum](datasheet_spectrum.png)

The model's output spectrum at -6 dBFS over 2^18 cycles (Hann window) gives {tone.sndr_db:.1f} dB SNDR
and {tone.sfdr_db:.1f} dB SFDR in the 1 kHz band at tt ({model_run}).

![SNDR against input level](datasheet_sndr.png)

SNDR against input level peaks at {peak_sndr:.1f} dB at {peak_level:g} dBFS ({model_run},
2^17 cycles a level, from -100 to 0 dBFS).

The overload level is {overload_dbfs:g} dBFS: the highest level of the sweep up to which SNDR stays
within {sweep.OVERLOAD_DROP_DB:g} dB of its best at the lower levels.

{stability_text(limit_dbfs)}

Dynamic range is the power of a full-scale sine over the in-band noise and distortion with a
-60 dBFS input: {dr_db:.1f} dB (model bench at tt, {run}). Against a sine at the overload level
it is {dr_db + overload_dbfs:.1f} dB.

The spectrum leaves out bins 0 to {spectrum.DC_BINS - 1}, so the model counts flicker noise from
{spectrum.DC_BINS * spectrum.CLOCK_HZ / (1 << 18):.1f} Hz in a 2^18-cycle record. The noise figures
in the table above count it from 1 Hz.

### What the model holds

The model takes from the transistor benches of its corner: the capacitor ratios, each amplifier's
input against its output (finite and falling gain), clipping levels, the phase-2 kick, slewing and
settling, the in-band thermal and flicker noise, the comparator's offset and hysteresis, and the
static transfer of the first integrator's sampling path. That transfer comes from a transistor run
of the first integrator with the clock generator and bias, its inputs through 1 kohm a side, at
eleven DC levels from -0.5 to +0.5 V: the charge per cycle against the level, fitted to third order.
It holds what a settled DC level shows: the sampled charge's dependence on the level, from the MIM
capacitors' voltage coefficient as the kit models it and from charge injection that depends on the
level. The bench's windows take +1 then -1, so a reference charge that depends on the signal
cancels, and at DC the switches settle completely, so their resistance does not show. The model
holds neither of those, and no distortion that depends on frequency or on the input's slope
(the input settling through 1 kohm within phase 1 at a moving input), the second integrator's
sampling path, or metastability of the comparator. The static transfer at each corner, from the
model bench ({run}), gives a harmonic as a value only where its coefficient stands at more than
three standard errors, and otherwise as an upper bound ("below"):

{transfer_table(os.path.join(build, "signoff", "rufsdm", "spec"))}

In chopped mode the model swaps its choppers as each phase 1 starts. v1 then steps by twice the
fs/2 ripple, and the input gates carry twice the amplifier's input error across, as a leak of v1
through the virtual-ground capacitance. A residual chopped offset adds at the input, and the
flicker noise is the amplifier's density folded about fs/2 and its odd harmonics, an estimate
from .noise. The chopped SNDR and dynamic range take a ripple of three sigma of the unchopped
input offset ({model.CHOP_RIPPLE_V * 1e3:.2f} mV) and a residual of three sigma of the chopped
offset's bar ({model.CHOP_OFFSET_V * 1e6:.0f} uV). The modulator bench's chopped run takes both
from the chopped offset bench at tt instead.

![Input-referred noise density](datasheet_noise.png)

The first integrator's amplifier noise referred to the input, from the noise bench at tt on the
extracted core ({run}). The shaded band is 1 Hz to 1 kHz.

## Decimator

| Port | Direction | Description |
|---|---|---|
""" + "\n".join(f"| {port} | {kind} | {text} |" for port, kind, text in DECIMATOR_PORTS) + f"""

The sinc3 filter has 382 taps and a gain of 2^21. Three integrators run at 256 kHz and three combs at
2 kHz, all 22 bits wide and wrapping. A word follows every 128 cycles with a one-cycle valid strobe.

{characteristics(decim_rows, rufsdm_values)}

Routed on sg13g2_stdcell by the kit's stock OpenROAD flow, timed on the slow and fast libraries
with a 5 % derate ({run}):

{flow_summary(build)}

## Layout

The first integrator's amplifier and switched-capacitor network are drawn with the kit's cells,
clean in the kit's DRC and LVS, and extracted ({run}). The other cells are simulated from their
schematics with estimated wire loads.

{layout_table(build)}

![ota layout](layout_ota.png)

![switchcap1 layout](layout_switchcap1.png)

## Open items

| Item | Reason |
|---|---|
""" + "\n".join(f"| {key} | {reason} |" for key, reason in pending_items(os.path.join(root, "signoff", "pending"))) + "\n"
    with open(os.path.join(doc, "datasheet.md"), "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="build folder of the sign-off run")
    parser.add_argument("--model", default="build/model", help="folder of the last make model")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        write(args.build, args.model, os.path.join(root, "doc"), root)
    except (OSError, ValueError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
