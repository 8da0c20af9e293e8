import pathlib
import re

from measure import faults

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_powerup_deck_covers_the_reset_mask():
    # The post script asks for 30 judged captures after the reset mask.
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    cycles = int(re.search(r"^\.param cycles=(\d+)", deck, re.M).group(1))
    mask = faults.rtl_parameter(ROOT / "rtl" / "droop_ctrl.sv", "RESET_MASK")
    assert cycles - mask >= 32
