# ==============================================================================
# curves.py  Scratch configuration, runs and records of the curves
# ==============================================================================

import datetime
import subprocess
from pathlib import Path

from measure.record import COMPLETE, commit_label, header_lines
from measure.variants import variant as variant_named

ROOT = Path(__file__).resolve().parent.parent
CONFIG = variant_named().config
INCLUDE = variant_named().include
SCRATCH = "build/curves"
WATCHED = ("circuits", "benches", "layout", "signoff", "measure",
           "runs/*.py", "Makefile")

EXTRACTED = "detector, BigFET and pad cell extracted"
SCHEMATIC = "every block on its schematic (BigFET as ten rows)"
UNDRAWN = f"schematic, {SCHEMATIC}, since the variant has no layout yet"

# Rows of the scratch configuration
# A bench that ignores {vdd} may run at corners of several supplies only
# under a row that gives the reason, so each new bench gets a stretch row
# with no limit, which is printed as measured and gates nothing.
TLP_REASON = ("the macro is unpowered under a transmission-line pulse, so "
              "the corner supply does not apply")
GLITCH_REASON = ("the specification fixes the supply at 1.98 V and the "
                 "glitch above it at every corner")


class SimFailed(Exception):
    pass


def bench_block(name, deck):
    return ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']


def row_block(name, figure, unit, about, reason):
    return ["", "[[spec]]", f'name    = "{name}"', f'figure  = "{figure}"',
            f'unit    = "{unit}"', "stretch = true", f'about   = "{about}"',
            f'reason  = "{reason}"']


def view(variant):
    """Return the View line of a record whose runs follow the configuration."""
    return EXTRACTED if variant.drawn else UNDRAWN


def scratch_config(name, blocks, root=ROOT, variant=None):
    """Write the variant's configuration with extra blocks under build/curves."""
    variant = variant or variant_named()
    text = (root / variant.config).read_text()
    if variant.include not in text.splitlines():
        raise ValueError(f"the include line of {variant.config} was not found")
    lines = [text.rstrip("\n"), "",
             "# " + "-" * 78,
             "# Added for the curves, scratch copy",
             "# " + "-" * 78]
    for block in blocks:
        lines.extend(block)
    path = root / SCRATCH / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path.relative_to(root)


def sim_command(config, benches, corners, sweep, out, schematic=False):
    """Return the signoff sim command as a list of words."""
    name, values = sweep
    command = ["signoff", "sim", str(config), *benches,
               "--corner", ",".join(corners),
               "--at", f"{name}=" + ",".join(f"{value:g}" for value in values),
               "--samples", "0", "-j", "2", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    return command


def provenance(root=ROOT):
    """Return the date and the commit, marked when the sources differ."""
    date = datetime.datetime.now(datetime.timezone.utc)
    return date.strftime("%Y-%m-%d %H:%M UTC"), commit_label(root, WATCHED)


def only_rows_missed(output, code):
    """Return True when exit status 1 comes from missed rows alone.

    signoff sim exits with 1 when a row of the configuration misses, and
    the curves run rows that a point of theirs may miss. Any run that gave
    no value, any error, or a missing closing line still counts as failed.
    """
    lines = output.rstrip("\n").splitlines()
    if code != 1 or not lines or not lines[-1].startswith("Not a sign-off"):
        return False
    rows = [line for line in lines if line.startswith("row ")]
    missed = [line for line in rows if ", missed" in line]
    trouble = [line for line in lines
               if "error" in line.lower() or "gave no value" in line
               or "not measured" in line]
    return bool(missed) and not trouble


def run_sim(command, root=ROOT):
    """Run signoff sim and return its output and exit status.

    A non-zero exit raises, unless only rows were missed.
    """
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 and not only_rows_missed(output,
                                                       result.returncode):
        raise SimFailed(output, result.returncode)
    return output, result.returncode


def make_record(record, title, made_by, view, commands, body, notes=(),
                root=ROOT):
    """Run the commands, tabulate their output and write the record.

    body takes the list of outputs and returns the table lines. Any failure
    is written into the record too, and the return value is the exit status.
    """
    date, commit = provenance()
    outputs = []
    transcript = []
    status = COMPLETE
    tables = []
    try:
        for command in commands:
            transcript.append("$ " + " ".join(command))
            try:
                output, code = run_sim(command, root)
            except SimFailed as failure:
                output, code = failure.args
                transcript.extend(output.rstrip("\n").splitlines())
                transcript.append(f"exit status {code}")
                raise ValueError(f"signoff sim exited with status {code}")
            transcript.extend(output.rstrip("\n").splitlines())
            if code:
                transcript.append(f"exit status {code}, from missed rows only")
            else:
                transcript.append("exit status 0")
            outputs.append(output)
        tables = body(outputs)
    except Exception as error:  # noqa: BLE001
        # Every failure goes into the record, not just the expected ones
        status = "FAILED, " + " ".join(str(error).split())
        tables = []

    lines = header_lines(title, [("Made by", made_by), ("Date", date),
                                 ("Commit", commit), ("View", view),
                                 ("Status", status)])
    for paragraph in notes:
        lines += [""] + paragraph
    for block in tables:
        lines += [""] + block
    lines += ["", "== signoff sim output"] + transcript
    (root / record).write_text("\n".join(lines) + "\n")

    print(f"{record}: {status}")
    return 0 if status == COMPLETE else 1
