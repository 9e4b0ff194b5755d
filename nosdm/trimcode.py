import os

from . import spice, trimrun


def production_code(folder, header, cells):
    """The code that the production trim picks on the model of this corner's process, at 27 C and 3.3 V,
    with the block parameters it ran on; a code given by hand (SIGNOFF_CODE) comes with none."""
    forced = os.environ.get("SIGNOFF_CODE")
    if forced:
        return int(float(forced)), None
    result = trimrun.production_trim(folder, header, cells, spice.environment("SIGNOFF_CORNER"))
    trimrun.write_search(folder / "trim_search.csv", result)
    return result.code, result
