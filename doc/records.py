#!/usr/bin/env python3
"""Writes the records of the longer runs, doc/crossings.md, doc/idd_codes.md and
doc/startup_mismatch.md, from the run folders that make crossings, make idd-codes and make
startup-mismatch leave in build/.

    python3 doc/records.py crossings [RUN]
    python3 doc/records.py idd_codes [RUN]
    python3 doc/records.py startup_mismatch [RUN]
"""

import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
ERROR = re.compile(r"^Error: (.*)$", re.M)
LOGS = ("run.log", "post.log", "command.log")

RECORDS = {
    "crossings": {
        "run": "build/crossings",
        "title": "Crossings",
        "source": "`make crossings` (signoff sim of runs/crossings.toml; kuijk_core extracted from its layout, the other cells from their schematics)",
        "figures": {
            "trim": ["tc_ppm", "vref_err_mv", "r5_code", "r2_final_code", "r4_code"],
            "dcop": ["vref_v", "vref_line_mv", "tail_margin_mv", "summer_mirror_vsg_mv", "summer_mx_vsd_mv",
                     "summer_mxc_vsd_mv", "summer_m5_margin_mv", "boot_pass_margin_mv", "boot_cascode_margin_mv"],
            "psrr": ["psrr_dc_db", "psrr_100k_db"],
            "pm_core": ["pm_deg"],
            "pm_boot": ["pm_deg"],
            "startup": ["t_settle_us", "vref_overshoot_pct"],
        },
    },
    "idd_codes": {
        "run": "build/idd_codes",
        "title": "Supply current over the trim codes",
        "source": "`make idd-codes` (signoff sim of the idd bench at ff_1v98_125 with every code at zero, "
                  "mid-scale and full scale; kuijk_core extracted from its layout, the other cells from their schematics)",
        "figures": {"idd": ["r2_code", "r4_code", "r5_code", "idd_ua"]},
    },
    "startup_mismatch": {
        "run": "build/startup_mismatch",
        "title": "Start-up over mismatch",
        "source": "`make startup-mismatch` (signoff sim of runs/startup_mismatch.toml at ss_1v62_m40, "
                  "30 fixed-seed samples; kuijk_core extracted from its layout, the other cells from their schematics)",
        "figures": {"startup": ["vref_final_v", "t_settle_us", "vref_overshoot_pct"]},
    },
    "code_steps": {
        "run": "build/code_steps",
        "title": "Code steps",
        "source": "`make code-steps` (signoff sim of the code_step bench at tt, ss_1v62_m40 and ff_1v98_125, "
                  "step 2 for r2 63 to 64, 4 for r4 127 to 128, 5 for r5 15 to 16; kuijk_core extracted from its "
                  "layout, the other cells from their schematics)",
        "figures": {"code_step": ["vref_step_mv", "glitch_mv", "settle_us"]},
    },
}

# run folders are named CORNER[_SETTINGS], with corners such as tt, fs_1v98_125 or ss_1v62_m40_rlow
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("", "rhigh", "rlow")
FOLDER = re.compile(r"^(?P<process>tt|ss|ff|sf|fs)(?:_(?P<supply>\dv\d+))?(?:_(?P<temp>m?\d+))?"
                    r"(?:_(?P<passives>rhigh|rlow))?(?:_(?P<settings>.+))?$")


def order(folder):
    """Sort key of a run folder: process, temperature, supply, passives, then the row's settings or
    the sample, whose numbers compare as numbers. A name of another form goes last."""
    match = FOLDER.match(folder)
    if not match:
        return (1, folder)
    supply = float(match["supply"].replace("v", ".")) if match["supply"] else 1.8
    temp = float(match["temp"].replace("m", "-")) if match["temp"] else 27.0
    settings = []
    for token in (match["settings"] or "").split("_"):
        try:
            settings.append((0, float(token), ""))
        except ValueError:
            settings.append((1, 0.0, token))
    return (0, PROCESSES.index(match["process"]), temp, supply, PASSIVES.index(match["passives"] or ""),
            tuple(settings))


def printed(folder):
    """Name = value lines of a run folder's logs, and the first error line, if any."""
    text = "".join((folder / name).read_text() for name in LOGS if (folder / name).exists())
    if not text:
        raise SystemExit(f"{folder} holds no log")
    error = ERROR.search(text)
    return dict(LINE.findall(text)), error.group(1) if error else None


def number(folder, name, text):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"{folder} printed {name} = {text}, which is not a number") from None


def table(runs, figures):
    """Rows of (bench, folder, live, {figure: value} or the run's error), in the order of figures
    and then of the corners. runs is a spec folder or a list of them; each bench's folders may lie
    in any of them. A folder that printed neither a figure nor an error fails."""
    runs = [runs] if isinstance(runs, (str, pathlib.Path)) else list(runs)
    rows = []
    for bench, names in figures.items():
        folders = [folder for run in runs if (run / bench).is_dir() for folder in (run / bench).iterdir()]
        if not any((run / bench).is_dir() for run in runs):
            raise SystemExit(f"{' or '.join(str(run / bench) for run in runs)} is missing: make the run first")
        seen = [folder.name for folder in folders]
        twice = sorted({name for name in seen if seen.count(name) > 1})
        if twice:
            raise SystemExit(f"{bench} ran {twice[0]} in two runs")
        for folder in sorted(folders, key=lambda folder: order(folder.name)):
            values, error = printed(folder)
            live = values.get("live") == "1"
            missing = [name for name in names if name not in values]
            if missing and not error:
                raise SystemExit(f"{folder} printed no {missing[0]}")
            failed = [name for name in names if values.get(name) == "failed"]
            if missing:
                shown = error
            elif failed:
                shown = f"{', '.join(failed)} failed"
            else:
                shown = {name: number(folder, name, values[name]) for name in names}
            rows.append((bench, folder.name, live, shown))
    if not rows:
        raise SystemExit(f"{' and '.join(str(run) for run in runs)} hold no run folder")
    return rows


def extremes(rows):
    """Least and greatest of each figure, with the folder that gave it."""
    found = {}
    for bench, folder, _, shown in rows:
        if isinstance(shown, str):
            continue
        for name, value in shown.items():
            key = (bench, name)
            low, high = found.get(key, ((value, folder), (value, folder)))
            found[key] = (min(low, (value, folder)), max(high, (value, folder)))
    return found


def markdown(record, rows):
    lines = [f"# {record['title']}", "",
             f"Generated by doc/records.py from the run folders of {record['source']}; edit the",
             "generator, not this file."]

    # one table a bench, a column a figure
    for bench in dict.fromkeys(row[0] for row in rows):
        names = record["figures"][bench]
        lines += ["", f"## {bench}", "", "| Run | State | " + " | ".join(names) + " |",
                  "|---|---|" + "---|" * len(names)]
        for _, folder, live, shown in (row for row in rows if row[0] == bench):
            if isinstance(shown, str):
                cells = [f"no figure: {shown}"] + [""] * (len(names) - 1)
            else:
                cells = [f"{shown[name]:g}" for name in names]
            lines.append(f"| {folder} | {'live' if live else 'not live'} | " + " | ".join(cells) + " |")

    dead = [f"{bench} {folder}" for bench, folder, live, _ in rows if not live]
    failed = [f"{bench} {folder}" for bench, folder, _, shown in rows if isinstance(shown, str)]
    lines += ["", "## Summary", "",
              f"Runs not live: {', '.join(dead) if dead else 'none'}.",
              f"Runs without figures: {', '.join(failed) if failed else 'none'}.", "",
              "| Bench | Figure | Least | at | Greatest | at |", "|---|---|---|---|---|---|"]
    for (bench, name), ((low, low_at), (high, high_at)) in extremes(rows).items():
        lines.append(f"| {bench} | {name} | {low:g} | {low_at} | {high:g} | {high_at} |")
    return "\n".join(lines) + "\n"


def spec_folders(run):
    """The spec folders of a run: its own, or those of the runs inside it."""
    run = pathlib.Path(run)
    if (run / "spec").is_dir():
        return [run / "spec"]
    found = sorted(run.glob("*/spec"))
    if not found:
        raise SystemExit(f"{run} holds no spec folder: make the run first")
    return found


def main(argv):
    if len(argv) < 2 or argv[1] not in RECORDS:
        raise SystemExit(f"usage: records.py {{{'|'.join(RECORDS)}}} [RUN]")
    record = RECORDS[argv[1]]
    runs = spec_folders(argv[2] if len(argv) > 2 else record["run"])
    (HERE / f"{argv[1]}.md").write_text(markdown(record, table(runs, record["figures"])))


if __name__ == "__main__":
    main(sys.argv)
