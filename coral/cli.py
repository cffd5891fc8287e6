"""Entry point wrapper for the command-line modules: bad input, a failed run or a missing
kit is said in one line (no traceback) with a non-zero exit."""
import sys


def run(main):
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, KeyError, FileNotFoundError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)
