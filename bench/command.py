"""Entry point shared by the project's command benches."""
import os
import pathlib
import sys


def serve(run, errors, label):
    # figures are printed only once every one of them is in hand
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = run(folder)
    except errors as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
