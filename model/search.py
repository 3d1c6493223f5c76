"""Calibration search of cal_ctrl, slot by slot"""

from dataclasses import dataclass, field, replace

CODES = 32
TOP = CODES - 1
TARGETS = 32
TAPS = 8
MAX_RAISES = 6
STRIDE = 4

# Pilot off: no detector rise
OFF = None


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Pins:
    """What the analog part sees during one slot."""
    level: object
    code1: int
    code2: int
    tap: int


@dataclass
class Table:
    """The analog part as the search sees it.

    rise[level][code1][code2] is the detector's rise above its quiet level (V) with the pilot
    at that level, and threshold[tap] the tap's threshold above the quiet level with the
    comparator's offset added (V). A slot leaves det_settle of the detector's last step and
    tap_settle of the tap's last step unsettled when the comparator decides.
    """
    rise: list
    threshold: list
    det_settle: float = 0.0
    tap_settle: float = 0.0

    def detector(self, pins):
        return 0.0 if pins.level is OFF else self.rise[pins.level][pins.code1][pins.code2]

    def above(self, pins, before):
        """Comparator decision on pins, held one slot after the distinct state before."""
        now = self.detector(pins)
        tap = self.threshold[pins.tap]
        if before is not None:
            now += self.det_settle * (self.detector(before) - now)
            tap += self.tap_settle * (self.threshold[before.tap] - tap)
        return now > tap


@dataclass
class Result:
    entries: list = field(default_factory=list)
    failure: str = ""
    raises: int = 0


class Calibration:
    """cal_ctrl's walk, one step a slot, with the decision one slot behind the pins."""

    def __init__(self, table):
        self.table = table
        self.history = []
        self.result = Result()

    # Slots and decisions
    def hold(self, pins):
        """Pins for the next slot, with the distinct state before them."""
        if self.history and self.history[-1][0] == pins:
            before = self.history[-1][1]
        else:
            before = self.history[-1][0] if self.history else None
        self.history.append((pins, before))

    def decision(self):
        """The comparison made at the start of the last slot, on the slot before it."""
        if len(self.history) < 2:
            raise SearchError("a decision was asked for before two slots had passed")
        pins, before = self.history[-2]
        return self.table.above(pins, before)

    def raise_pilot(self, pins):
        """Handshake for 4 dB more: the old level for a slot, then the new one."""
        self.hold(pins)
        raised = replace(pins, level=pins.level + 1)
        self.hold(raised)
        self.result.raises += 1
        return raised

    def fail(self, why):
        self.result.failure = why
        return self.result

    # Whole calibration
    def run(self):
        pins = Pins(OFF, TOP, TOP, 0)
        self.hold(pins)
        pins = Pins(0, TOP, TOP, 0)
        self.hold(pins)

        # Level set
        while True:
            self.hold(pins)
            self.hold(pins)
            if self.decision():
                if self.result.raises == 0:
                    return self.fail("above tap 0 at the start level")
                break
            if self.result.raises == MAX_RAISES:
                return self.fail(f"below tap 0 after {MAX_RAISES} raises")
            pins = self.raise_pilot(pins)

        # Targets
        for target in range(TARGETS):
            if target == 0:
                pins = self.stride(pins)
            else:
                pins = self.coarse(pins)
            pins, stored = self.fine(pins)
            if stored is None:
                return self.fail(f"code 2 reached 0 above the tap at target {target}")
            self.result.entries.append(stored)

            # Hold the stored state for a slot, then set up the next target
            self.hold(pins)
            if target == TARGETS - 1:
                break
            pins = Pins(pins.level, pins.code1, TOP, (pins.tap + 1) % TAPS)
            if (target + 1) % TAPS == 0:
                pins = self.raise_pilot(pins)
            self.hold(pins)
        return self.result

    def walk(self, pins, step):
        """One pipelined walk: step(pins, judged, decision) returns (pins, done).

        The first slot end of a walk judges the state before the walk and is skipped.
        """
        judged = None
        while True:
            decision = self.decision() if judged is not None else None
            pins, done = step(pins, judged, decision)
            if done:
                return pins
            judged = self.history[-1][0]
            self.hold(pins)

    def stride(self, pins):
        """Entry 0: stage 1 strides down four codes, then climbs back one code at a time."""
        climb = False

        def down(pins, judged, decision):
            nonlocal climb
            if judged is None:
                return replace(pins, code1=max(pins.code1 - STRIDE, 0)), False
            if decision and judged.code1 == 0:
                return replace(pins, code1=0), True
            if not decision and judged.code1 == TOP:
                return replace(pins, code1=TOP), True
            if not decision:
                climb = True
                return replace(pins, code1=judged.code1 + 1), True
            return replace(pins, code1=max(pins.code1 - STRIDE, 0)), False

        pins = self.walk(pins, down)
        self.hold(pins)
        if not climb:
            return pins

        def up(pins, judged, decision):
            if judged is not None and (decision or judged.code1 == TOP):
                return replace(pins, code1=judged.code1), True
            return replace(pins, code1=min(pins.code1 + 1, TOP)), False

        pins = self.walk(pins, up)
        self.hold(pins)
        return pins

    def coarse(self, pins):
        """Later entries: stage 1 down one code at a time until below, then back one."""
        def down(pins, judged, decision):
            if judged is not None and not decision:
                return replace(pins, code1=min(judged.code1 + 1, TOP)), True
            if judged is not None and judged.code1 == 0:
                return replace(pins, code1=0), True
            return replace(pins, code1=max(pins.code1 - 1, 0)), False

        pins = self.walk(pins, down)
        self.hold(pins)
        return pins

    def fine(self, pins):
        """Stage 2 down from 31 until below the tap; that state is stored."""
        found = {}

        def down(pins, judged, decision):
            if judged is not None and not decision:
                found["state"] = (judged.code1, judged.code2)
                return replace(pins, code2=judged.code2), True
            if judged is not None and judged.code2 == 0:
                found["state"] = None
                return pins, True
            return replace(pins, code2=max(pins.code2 - 1, 0)), False

        pins = self.walk(pins, down)
        return pins, found["state"]


def calibrate(table):
    """Run the whole calibration on a table and return its entries or its failure."""
    return Calibration(table).run()
