#!/usr/bin/env python3
"""Write rtl/icp_table.svh, the charge-pump code for each band and ratio.

Usage: icp_table.py [CODES] [-o OUTPUT]
       icp_table.py --runs PARAMETERS.json ... [-o OUTPUT] [--presets PRESETS]

CODES holds 16 lines, one a band from 0 to 15, of three codes each (N = 8, 10, 12), separated by
spaces or commas; lines starting with # are skipped. With --runs the codes come from the model
bench's parameter files (model_parameters.json of its runs at the corners): each band that holds a
ratio's frequency at a corner gets the code that centres, in log, the closed-loop bandwidth of every
such case at vlo, vmid and vhi on the middle of the 1 to 3 MHz rows, from the same local Kvco, filter
and measured current of each code at each point as the model bench's loop analysis; bands that no case reaches take the code interpolated
along the band. Without either every entry is code 16,
the code of the first loop. --presets also writes the loop benches' preset codes (benches/
loop_presets.toml): at each corner's own temperature, the band that search selects, its table
code and the vctrl at which the model's ring runs at the ratio's frequency. The jitter bench takes
the same at tt for every ratio.
"""
import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BANDS = 16
RATIOS = (8, 10, 12)
FIRST_LOOP_CODE = 16
LEAST_CODE = 5
GREATEST_CODE = 62
REFERENCE_HZ = 50e6
WINDOW_POINTS = ("vlo", "vmid", "vhi")
BANDWIDTH_LOW_HZ = 1e6
BANDWIDTH_HIGH_HZ = 3e6


def read_codes(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.replace(",", " ").split()
        if len(fields) != len(RATIOS):
            raise ValueError(f"{path}:{number}: {len(fields)} codes, expected {len(RATIOS)}")
        try:
            codes = [int(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer code: {line}") from None
        for code in codes:
            if not 1 <= code <= 63:
                raise ValueError(f"{path}:{number}: code {code} outside 1 to 63")
        rows.append(codes)
    if len(rows) != BANDS:
        raise ValueError(f"{path}: {len(rows)} bands, expected {BANDS}")
    return rows


def selected_band(params, target, temp):
    """The band that search leaves: of the bands whose window holds the target, the one whose
    vmid frequency is nearest; the band nearest the target where none holds it."""
    import model_bench
    candidates = model_bench.covering_bands(params, target, temp)
    return min(candidates, key=lambda band: abs(model_bench.frequency(params, band, params["vmid"], temp) - target))


def code_points(params_list):
    """{ratio: [(band, code)]} for every band that holds the ratio's frequency at some corner: the
    code that puts the closed-loop bandwidth of each such case (every corner, at vlo, vmid and vhi)
    nearest, in log, to the geometric middle of the bandwidth rows. A code set for the design point
    at vmid alone left the loop at 0.64 to 1.48 of it over the window, and 3.1 MHz at vlo."""
    import model_bench
    import model_loop
    centre = math.log(math.sqrt(BANDWIDTH_LOW_HZ * BANDWIDTH_HIGH_HZ))
    cases = {}
    for params in params_list:
        for ratio in RATIOS:
            target = REFERENCE_HZ * ratio
            for band in model_bench.covering_bands(params, target):
                for point in WINDOW_POINTS:
                    kvco = model_bench.local_kvco(params, band, point, target)
                    if kvco <= 0:
                        raise ValueError(f"Kvco of {kvco:.3g} Hz/V at N = {ratio}, band {band}, {point}")
                    c2 = params["c2"] + params["cload"][point]
                    cases.setdefault((band, ratio), []).append((params, point, kvco, c2))

    def spread(code, ratio, found):
        return max(abs(math.log(model_loop.analyse(model_bench.icp_at(params, code, point), kvco, ratio,
                                                   params["r"], params["c1"], c2)["bandwidth_hz"]) - centre)
                   for params, point, kvco, c2 in found)

    points = {ratio: [] for ratio in RATIOS}
    for (band, ratio), found in sorted(cases.items()):
        code = min(range(LEAST_CODE, GREATEST_CODE + 1), key=lambda code: spread(code, ratio, found))
        points[ratio].append((band, code))
    return points


def codes_from_points(points):
    """16 rows of codes: the mean code of the cases in a band, straight lines between such bands,
    held beyond the ends, each rounded and kept within the table's range."""
    columns = []
    for ratio in RATIOS:
        by_band = {}
        for band, code in points[ratio]:
            by_band.setdefault(band, []).append(code)
        if not by_band:
            raise ValueError(f"no case for N = {ratio}")
        known = sorted((band, sum(codes) / len(codes)) for band, codes in by_band.items())
        column = []
        for band in range(BANDS):
            if band <= known[0][0]:
                value = known[0][1]
            elif band >= known[-1][0]:
                value = known[-1][1]
            else:
                (b0, c0), (b1, c1) = next((a, b) for a, b in zip(known, known[1:]) if a[0] <= band <= b[0])
                value = c0 + (c1 - c0) * (band - b0) / (b1 - b0)
            column.append(min(max(int(round(value)), LEAST_CODE), GREATEST_CODE))
        columns.append(column)
    return [[columns[k][band] for k in range(len(RATIOS))] for band in range(BANDS)]


# Bench presets: bench, corner, ratio and first reference edge of each entry (None: no reference)
PRESET_ENTRIES = (("loop", "tt", 10, 1150), ("power", "tt", 12, 0), ("loop", "ss", 12, 1150), ("loop", "ff", 8, 1150),
                  ("jitter", "tt", 8, None), ("jitter", "tt", 10, None), ("jitter", "tt", 12, None))


def lock_vctrl(params, band, target, temp=None):
    """vctrl where the model's ring runs at target in the band, by bisection over the window and
    100 mV beyond; the nearer end where the band does not reach it."""
    import model_bench
    low, high = params["vlo"] - 0.1, params["vhi"] + 0.1
    f_low = model_bench.frequency(params, band, low, temp)
    f_high = model_bench.frequency(params, band, high, temp)
    if not f_low < f_high:
        raise ValueError(f"band {band}: frequency does not rise with vctrl")
    if target <= f_low:
        return low
    if target >= f_high:
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if model_bench.frequency(params, band, middle, temp) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def presets(params_list, rows):
    """[(section, band, code, vc0, start_ps)] for PRESET_ENTRIES from the corners' parameters."""
    by_corner = {params.get("corner"): params for params in params_list}
    entries = []
    for bench, corner, ratio, start_ps in PRESET_ENTRIES:
        if corner not in by_corner:
            raise ValueError(f"no model parameters of corner {corner} for the {bench} preset")
        params = by_corner[corner]
        target = REFERENCE_HZ * ratio
        band = selected_band(params, target, None)
        code = rows[band][RATIOS.index(ratio)]
        entries.append((f"{bench}.{corner}-{ratio}", band, code, lock_vctrl(params, band, target), start_ps))
    return entries


def render_presets(entries, source):
    lines = [
        f"# generated by scripts/icp_table.py --presets: {source}",
        "# Band that search selects at each corner and divide ratio, its Icp table code, and the vctrl",
        "# where the model's ring runs at the ratio's frequency. start_ps places the first reference edge",
        "# after a divider edge.",
    ]
    for section, band, code, vc0, start_ps in entries:
        lines += ["", f"[{section}]", f"band = {band}", f"icp = {code}", f"vc0 = {vc0:.3f}"]
        if start_ps is not None:
            lines.append(f"start_ps = {start_ps}")
    return "\n".join(lines) + "\n"


def render(rows, source):
    entries = [code for codes in rows for code in codes]
    last = len(entries) - 1
    lines = [
        f"// generated by scripts/icp_table.py: {source}",
        "// Icp code (1.25 uA LSB) at index band * 3 + ratio code (0: N=8, 1: N=10, 2: N=12)",
        "",
        "// Icarus takes no array parameter, so the entries are also packed into one vector,",
        "// entry i at bits [6 i +: 6], and read through icp_table().",
        f"localparam logic [{6 * len(entries) - 1}:0] ICP_TABLE_BITS = {{",
    ]
    for band in reversed(range(BANDS)):
        codes = rows[band]
        separator = "," if band > 0 else ""
        values = ", ".join(f"6'd{code}" for code in reversed(codes))
        lines.append(f"  {values}{separator}  // band {band}, N = 12, 10, 8")
    lines += [
        "};",
        "",
        "function automatic logic [5:0] icp_table(input int unsigned index);",
        "  return ICP_TABLE_BITS[6 * index +: 6];",
        "endfunction",
        "",
        "`ifndef __ICARUS__",
        f"localparam logic [5:0] ICP_TABLE [0:{last}] = '{{",
    ]
    for band, codes in enumerate(rows):
        separator = "," if band < BANDS - 1 else ""
        values = ", ".join(f"6'd{code}" for code in codes)
        lines.append(f"  {values}{separator}  // band {band}")
    lines += ["};", "`endif"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("codes", nargs="?", help="16 lines of three codes")
    parser.add_argument("--runs", nargs="+", help="model_parameters.json of the model bench at each corner")
    parser.add_argument("-o", "--output", default="rtl/icp_table.svh")
    parser.add_argument("--presets", help="also write the loop benches' presets here (with --runs)")
    options = parser.parse_args(arguments)
    if options.presets and not options.runs:
        parser.error("--presets needs --runs")

    if options.runs:
        try:
            params_list = [json.loads(Path(path).read_text()) for path in options.runs]
            if options.presets:
                missing = {corner for _, corner, _, _ in PRESET_ENTRIES} - {params.get("corner") for params in params_list}
                if missing:
                    raise ValueError(f"no model parameters of corner {', '.join(sorted(missing))} for the presets")
            rows = codes_from_points(code_points(params_list))
        except (OSError, ValueError, KeyError) as error:
            print(f"icp_table: {error}", file=sys.stderr)
            return 1
        corners = ", ".join(f"{params.get('corner', '?')} at {params['t_nom']:g} C" for params in params_list)
        source = f"bandwidth centred over the window from the model bench at {corners}"
        if options.presets:
            try:
                entries = presets(params_list, rows)
            except (ValueError, KeyError) as error:
                print(f"icp_table: {error}", file=sys.stderr)
                return 1
            Path(options.presets).write_text(render_presets(entries, f"the model bench at {corners}"))
    elif options.codes:
        try:
            rows = read_codes(options.codes)
        except (OSError, ValueError) as error:
            print(f"icp_table: {error}", file=sys.stderr)
            return 1
        source = f"codes from {Path(options.codes).name}"
    else:
        rows = [[FIRST_LOOP_CODE] * len(RATIOS) for _ in range(BANDS)]
        source = "code 16 of the first loop in every entry, not yet set from measured Kvco"

    Path(options.output).write_text(render(rows, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
