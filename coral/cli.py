"""Entry point wrapper for the command-line modules: bad input, a failed run or a missing
kit is said in one line (no traceback) with a non-zero exit."""
import sys


def run(main):
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, KeyError, FileNotFoundError) as exc:
        # str() of a KeyError quotes its message: print the message itself
        msg = exc.args[0] if isinstance(exc, KeyError) and exc.args else exc
        print(f"error: {msg}", file=sys.stderr)
        sys.exit(2)
