#!/usr/bin/python3
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_tdcmeas():
    spec = importlib.util.spec_from_file_location("tdcmeas", ROOT / "tools" / "tdcmeas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    tdcmeas = load_tdcmeas()

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if not signoff_dir:
        raise tdcmeas.MeasureError("SIGNOFF_DIR is not set")

    codes, i2 = tdcmeas.read_columns(Path(signoff_dir) / "trim_i2.txt", 2)
    _, figures = tdcmeas.trim_table(codes, i2)

    print(f"low_ratio = {figures['low_ratio']:.9g}")
    print(f"high_ratio = {figures['high_ratio']:.9g}")
    print(f"max_step_pct = {figures['max_step_pct']:.9g}")
    print(f"reversals = {figures['reversals']}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim_post: {error}", file=sys.stderr)
        sys.exit(1)
