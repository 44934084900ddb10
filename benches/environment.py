import os


def supply(option=None):
    text = option if option is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("supply unknown: set SIGNOFF_VDD or give --vdd")
    return float(text)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return folder
