# ==============================================================================
# placement.py: trained read point against the measured eye
# ==============================================================================

from dataclasses import dataclass

import params

CODES = 256
SLICERS = ("rise", "fall")


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    early_ui: float      # trained point less the eye's opening edge
    late_ui: float       # eye's closing edge less the trained point
    centre_inside: bool  # a code in range would sit on the eye's centre

    @property
    def offset_ui(self):
        """Trained point less the eye's centre, positive when late."""
        return (self.early_ui - self.late_ui) / 2


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def runs(masks, shift, least):
    """(first, last) code runs that pass at shift, narrower ones dropped."""
    found = []
    start = None
    for code, mask in enumerate([*masks, 0]):
        passing = shift >= 0 and (int(mask) >> shift) & 1
        if passing and start is None:
            start = code
        elif not passing and start is not None:
            if code - start >= least:
                found.append((start, code - 1))
            start = None
    return found


def edges(times, masks, shift, least, point, ui):
    """Opening and closing edge in seconds of one slicer's window around point.

    An edge cut by the delay range is taken one UI from the facing edge of the
    next window along, which belongs to the neighbouring bit.
    """
    own = runs(masks, shift, least)
    if not own:
        raise PlacementError(f"no window at shift {shift}")

    def distance(window):
        first, last = window
        return max(times[first] - point, point - times[last], 0.0)

    first, last = min(own, key=distance)

    if first > 0:
        opening = times[first]
    else:
        later = [window for window in runs(masks, shift - 1, least) if window[0] > last]
        if not later:
            raise PlacementError(f"window at shift {shift} reaches code 0 and no later window shows its opening")
        opening = times[later[0][0]] - ui

    if last < CODES - 1:
        closing = times[last]
    else:
        earlier = [window for window in runs(masks, shift + 1, least) if window[1] < first]
        if not earlier:
            raise PlacementError(f"window at shift {shift} reaches code {CODES - 1} and no earlier window "
                                 "shows its closing")
        closing = times[earlier[-1][1]] + ui
    return opening, closing


# ------------------------------------------------------------------------------
# Point
# ------------------------------------------------------------------------------

def place(entries):
    """Margins of the trained point inside both slicers' windows."""
    ui = params.scalar(entries, "ui_s")
    shift = int(params.scalar(entries, "shift"))
    least = int(params.scalar(entries, "least_codes"))
    code = int(params.scalar(entries, "point_code"))
    if ui <= 0 or not 0 <= shift <= 3 or least < 1 or not 0 <= code < CODES:
        raise PlacementError("UI, shift, least width or trained code out of range")

    early, late = [], []
    for slicer in SLICERS:
        times = entries.get(f"{slicer}_s")
        masks = entries.get(f"{slicer}_pass")
        if times is None or masks is None:
            raise PlacementError(f"{slicer} slicer's times or pass masks missing")
        if len(times) != CODES or len(masks) != CODES:
            raise PlacementError(f"{slicer} slicer has {len(times)} times and {len(masks)} masks, not {CODES}")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise PlacementError(f"{slicer} slicer's times do not rise with code")
        if any(mask != int(mask) or not 0 <= mask <= 15 for mask in masks):
            raise PlacementError(f"{slicer} slicer has a pass mask that is not four bits")

        point = params.scalar(entries, f"point_{slicer}_s")
        opening, closing = edges(times, masks, shift, least, point, ui)
        early.append((point - opening) / ui)
        late.append((closing - point) / ui)

    # Both slicers take the same delay steps
    early_ui, late_ui = min(early), min(late)
    rise = entries["rise_s"]
    centre = rise[code] - rise[0] + (late_ui - early_ui) / 2 * ui
    return Placement(early_ui, late_ui, 0.0 <= centre <= rise[-1] - rise[0])


def read(path):
    try:
        return place(params.read(path))
    except params.ParamsError as error:
        raise PlacementError(str(error)) from None
