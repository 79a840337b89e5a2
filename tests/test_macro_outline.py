import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from lef_pins import LefError, outline  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "macro" / "larkgm.lef"
AREA_LIMIT_UM2 = 1.2e6
ASPECT_LIMIT = 2.0


def test_outline_of_each_macro_is_its_own():
    assert outline(CASES / "larkgm_pins.lef", "larkgm") == (1200.0, 1000.0)
    assert outline(CASES / "larkgm_pins.lef", "larkgm_tap") == (10.0, 10.0)


def test_outline_without_size_fails(tmp_path):
    text = (CASES / "larkgm_pins.lef").read_text().replace("  SIZE 1200.000 BY 1000.000 ;\n", "")
    path = tmp_path / "nosize.lef"
    path.write_text(text)
    with pytest.raises(LefError, match="no SIZE"):
        outline(path, "larkgm")


def test_outline_of_a_missing_macro_fails():
    with pytest.raises(LefError, match="no macro"):
        outline(CASES / "larkgm_pins.lef", "nomacro")


# signoff gives the macro's area but not its sides, so the aspect ratio of
# the built abstract is held here
def test_built_macro_fits_its_outline():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: run make macro before the tests")
    width, height = outline(BUILT, "larkgm")
    assert width * height <= AREA_LIMIT_UM2
    assert max(width, height) / min(width, height) <= ASPECT_LIMIT
