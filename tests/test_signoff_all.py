"""CI sign-off step"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "signoff_all.sh"

PENDING = "a:spec:offset  still being sized\n"

PRELUDE = """#!/usr/bin/env bash
printf 'start %s %s\\n' "$1" "$2" >> "$STAND_IN_CALLS"
"""

OPEN = PRELUDE + """echo "checking $2"
echo "SIGNOFF OPEN $(basename "$2" .toml) (not signed off): 4 passed; open: spec"
printf 'end %s\\n' "$2" >> "$STAND_IN_CALLS"
"""

BARE_OPEN = PRELUDE + """echo "checking $2"
echo "SIGNOFF OPEN"
"""

PASS = PRELUDE + """echo "checking $2"
echo "SIGNOFF PASS"
echo
"""

FAILING = {
    "killed": (
        PRELUDE + 'echo "extracting $2"\nkill -9 $$\necho "SIGNOFF PASS"\n',
        ["killed by signal 9", "no verdict"],
    ),
    "exit_137": (
        PRELUDE + 'echo "extracting $2"\nexit 137\n',
        ["killed by signal 9", "no verdict"],
    ),
    "partial": (
        PRELUDE + 'echo "SIGNOFF PARTIAL a (not signed off): 2 passed; not run: spec"\n',
        ["SIGNOFF PARTIAL left checks out"],
    ),
    "open_exit_1": (
        PRELUDE + 'echo "SIGNOFF OPEN"\nexit 1\n',
        ["exit 1"],
    ),
    "verdict_not_last": (
        PRELUDE + 'echo "SIGNOFF PASS"\necho "removing temporary files"\n',
        ["verdict is not the last line"],
    ),
    "fail": (
        PRELUDE + 'echo "SIGNOFF FAIL"\nexit 1\n',
        ["exit 1", "SIGNOFF FAIL"],
    ),
    "error": (
        PRELUDE + 'echo "SIGNOFF ERROR"\nexit 2\n',
        ["exit 2", "SIGNOFF ERROR"],
    ),
    "traceback": (
        PRELUDE
        + 'echo "Traceback (most recent call last):"\necho "KeyError: x"\necho "SIGNOFF OPEN"\n',
        ["traceback in output"],
    ),
    "verdict_word_run_on": (
        PRELUDE + 'echo "SIGNOFF PASSED"\n',
        ["no verdict"],
    ),
}


def make_project(tmp_path, configurations=("a", "b"), limits=True, pending=True):
    project = tmp_path / "project"
    (project / "scripts").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copy(SCRIPT, project / "scripts" / "signoff_all.sh")

    # Write configurations
    for name in configurations:
        (project / "signoff" / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    if limits:
        (project / "signoff" / "a.limits.toml").write_text('kind = "analog"\n')
    if pending:
        (project / "signoff" / "pending").write_text(PENDING)
    return project


def write_stand_in(tmp_path, body, name="stand_in"):
    path = tmp_path / name
    path.write_text(body)
    path.chmod(0o755)
    return path


def run_step(tmp_path, project, command):
    calls = tmp_path / "calls"
    calls.touch()
    env = dict(os.environ, SIGNOFF=str(command), STAND_IN_CALLS=str(calls))
    result = subprocess.run(
        ["bash", str(project / "scripts" / "signoff_all.sh")],
        cwd=tmp_path,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=120,
    )
    print(f"signoff_all.sh against stand-in {Path(command).name}: exit {result.returncode}")
    return result, calls.read_text().splitlines()


def table_row(output, config):
    rows = [line for line in output.splitlines() if line.startswith(config + " ")]
    assert len(rows) == 1, output
    return rows[0]


# Passing stand-ins

@pytest.mark.parametrize("body, verdict, result", [
    (OPEN, "OPEN", "open"), (BARE_OPEN, "OPEN", "open"), (PASS, "PASS", "signed off")])
def test_every_configuration_passes(tmp_path, body, verdict, result):
    project = make_project(tmp_path)
    outcome, calls = run_step(tmp_path, project, write_stand_in(tmp_path, body, verdict.lower()))

    assert outcome.returncode == 0, outcome.stdout + outcome.stderr
    for config in ("signoff/a.toml", "signoff/b.toml"):
        row = table_row(outcome.stdout, config)
        assert row.split()[1:3] == ["0", verdict]
        assert result in row
    assert "signoff/a.limits.toml" not in "\n".join(calls)
    assert PENDING.strip() in outcome.stdout
    assert "every configuration ran" in outcome.stdout

    # Check saved logs
    for name in ("a", "b"):
        log = (project / "build" / "signoff-logs" / f"{name}.out").read_text()
        assert f"checking signoff/{name}.toml" in log
        assert f"SIGNOFF {verdict}" in log


def test_runs_one_after_another(tmp_path):
    project = make_project(tmp_path)
    outcome, calls = run_step(tmp_path, project, write_stand_in(tmp_path, OPEN, "sequence"))

    assert outcome.returncode == 0, outcome.stdout
    assert calls == [
        "start run signoff/a.toml",
        "end signoff/a.toml",
        "start run signoff/b.toml",
        "end signoff/b.toml",
    ]


# Failing stand-ins

@pytest.mark.parametrize("case", sorted(FAILING))
def test_failing_run(tmp_path, case):
    body, reasons = FAILING[case]
    project = make_project(tmp_path)
    outcome, calls = run_step(tmp_path, project, write_stand_in(tmp_path, body, case))

    assert outcome.returncode == 1, outcome.stdout
    for config in ("signoff/a.toml", "signoff/b.toml"):
        row = table_row(outcome.stdout, config)
        assert "FAIL:" in row
        for reason in reasons:
            assert reason in row, row
    assert len(calls) == 2
    assert PENDING.strip() in outcome.stdout
    assert outcome.stdout.rstrip().splitlines()[-1].startswith("signoff_all: FAIL")


def test_skipped_configuration_fails(tmp_path):
    body = PRELUDE + '[[ "$2" == signoff/b.toml ]] && exit 0\necho "SIGNOFF OPEN"\n'
    project = make_project(tmp_path)
    outcome, _ = run_step(tmp_path, project, write_stand_in(tmp_path, body, "skips_b"))

    assert outcome.returncode == 1, outcome.stdout
    assert "FAIL" not in table_row(outcome.stdout, "signoff/a.toml")
    row = table_row(outcome.stdout, "signoff/b.toml")
    assert row.split()[1:3] == ["0", "none"]
    assert "FAIL: no verdict" in row


def test_configuration_added_during_run_fails(tmp_path):
    body = PRELUDE + 'touch signoff/c.toml\necho "SIGNOFF PASS"\n'
    project = make_project(tmp_path)
    outcome, _ = run_step(tmp_path, project, write_stand_in(tmp_path, body, "adds_c"))

    assert outcome.returncode == 1, outcome.stdout
    assert "signed off" in table_row(outcome.stdout, "signoff/b.toml")
    assert "FAIL: did not run" in table_row(outcome.stdout, "signoff/c.toml")


# Missing configurations or command

@pytest.mark.parametrize("limits", [False, True])
def test_no_configuration_fails(tmp_path, limits):
    project = make_project(tmp_path, configurations=(), limits=limits, pending=False)
    outcome, calls = run_step(tmp_path, project, write_stand_in(tmp_path, PASS, "no_configuration"))

    assert outcome.returncode == 1, outcome.stdout
    assert "no configuration found" in outcome.stdout
    assert calls == []


def test_missing_command_fails(tmp_path):
    project = make_project(tmp_path)
    outcome, _ = run_step(tmp_path, project, tmp_path / "absent_signoff")

    assert outcome.returncode == 1, outcome.stdout
    assert "cannot be found" in outcome.stdout
