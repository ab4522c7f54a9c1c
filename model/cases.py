import subprocess
import sys
from pathlib import Path

from model.check import check_file

PENDING_PREFIX = "sizer:zdomain-case:"


def listed_cases(pending):
    listed = set()
    for line in Path(pending).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(PENDING_PREFIX):
            listed.add(fields[0][len(PENDING_PREFIX):])
    return listed


def run_case(binary, case, out):
    """Tool run and check of one case: (passed, reasons or check lines)."""
    try:
        result = subprocess.run(
            [binary, "ratios", str(case), "--out", str(out)],
            capture_output=True, text=True,
        )
    except OSError as error:
        return False, [f"{binary} cannot be run ({error.strerror})"]
    if result.returncode != 0:
        message = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
        return False, [f"{binary} ratios exited with status {result.returncode}: {message}"]

    ratios = Path(out) / case.stem / "ratios.toml"
    if not ratios.is_file():
        return False, [f"{binary} ratios wrote no {ratios}"]
    return check_file(ratios)


def main(arguments):
    if len(arguments) != 4:
        print("usage: python -m model.cases BIN CASES_DIR OUT_DIR PENDING_FILE")
        print("zdomain cases: FAIL")
        return 1
    binary, cases_dir, out, pending = arguments

    try:
        listed = listed_cases(pending)
    except OSError as error:
        print(f"FAIL {pending}: cannot be read ({error.strerror})")
        print("zdomain cases: FAIL")
        return 1
    cases = sorted(Path(cases_dir).glob("*.toml"))
    if not cases:
        print(f"FAIL {cases_dir}: no cases (*.toml)")
        print("zdomain cases: FAIL")
        return 1

    failed = []
    misses = 0
    for case in cases:
        stem = case.stem
        passed, lines = run_case(binary, case, out)
        if stem not in listed:
            for line in lines:
                print(line if line.startswith(("pass ", "FAIL ")) else f"FAIL {stem}: {line}")
            if not passed:
                failed.append(stem)
        elif passed:
            print(f"FAIL {stem}: passes, so its row {PENDING_PREFIX}{stem} must be removed from {pending}")
            failed.append(stem)
        else:
            for line in lines:
                if not line.startswith("pass "):
                    detail = line.removeprefix("FAIL ").removeprefix(f"{stem} ")
                    print(f"miss (listed) {stem}: {detail}")
            misses += 1

    # stale rows
    for stem in sorted(listed - {case.stem for case in cases}):
        print(f"FAIL {stem}: no such case in {cases_dir}, so its row {PENDING_PREFIX}{stem} must be removed from {pending}")
        failed.append(stem)

    if failed:
        print(f"zdomain cases: FAIL ({', '.join(failed)})")
        return 1
    print(f"zdomain cases: {len(cases)} cases, {len(cases) - misses} pass, {misses} listed misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
