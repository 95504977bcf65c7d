"""Inside the sandbox: import a submission, call its layout(), write the Tcl.

Usage: python -m practicecell.runner SUBMISSION.py OUT.tcl"""
import importlib.util
import sys


def main() -> int:
    path, out = sys.argv[1], sys.argv[2]
    spec = importlib.util.spec_from_file_location("submission", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "layout", None)):
        print("the submission has no function layout()", file=sys.stderr)
        return 3
    text = module.layout()
    if not isinstance(text, str):
        print(f"layout() returned {type(text).__name__}, not the Tcl text (str)", file=sys.stderr)
        return 3
    with open(out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
