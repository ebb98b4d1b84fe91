from . import spice

BRACKET = 64e-12
STEPS = 6
MOVES = 4


class Search:
    """The least passing value of a test that passes above a boundary, by bisection of a bracket.

    Both ends are tried first and must disagree. While they agree the bracket moves by its own width toward the
    boundary, at most MOVES times. Each move costs one bisection step, so that no search takes more than
    2 + STEPS trials. A floor stops the search where the test has no meaning below it.
    """

    def __init__(self, name, centre, floor=None, width=BRACKET, steps=STEPS, moves=MOVES):
        self.name, self.floor, self.width = name, floor, width
        self.steps_left, self.moves_left = steps, moves
        self.low, self.high = centre - width / 2, centre + width / 2
        if floor is not None and self.low < floor:
            self.low, self.high = floor, floor + width
        self.known = {}
        self.result = None
        self.trials = 0

    def asks(self):
        """The values to try in the next round; empty once the search is done."""
        if self.result is not None:
            return []
        return [value for value in (self.high, self.low) if value not in self.known] or [(self.low + self.high) / 2]

    def tell(self, value, passed):
        self.trials += 1
        if value not in (self.low, self.high):
            self.known[value] = bool(passed)
            self.steps_left -= 1
            if passed:
                self.high = value
            else:
                self.low = value
            if self.steps_left == 0:
                self.result = self.high
            return
        self.known[value] = bool(passed)
        if self.low not in self.known or self.high not in self.known:
            return
        low, high = self.known[self.low], self.known[self.high]
        if high and not low:
            return
        if low and not high:
            raise spice.CharacteriseError(f"{self.name}: passes at {self.low * 1e12:.1f} ps and fails at {self.high * 1e12:.1f} ps")
        if low and self.floor is not None and self.low <= self.floor:
            self.result = self.floor
            return
        if self.moves_left == 0:
            side = "pass" if low else "fail"
            raise spice.CharacteriseError(f"{self.name}: both ends {side} from {self.low * 1e12:.1f} to "
                                          f"{self.high * 1e12:.1f} ps after {MOVES} moves")
        self.moves_left -= 1
        self.steps_left -= 1
        if low:
            self.low, self.high = self.low - self.width, self.low
            if self.floor is not None and self.low < self.floor:
                self.low = self.floor
        else:
            self.low, self.high = self.high, self.high + self.width


def run(searches, simulate):
    """Drive searches together, a round at a time. simulate takes [(search, value)] and returns a pass or fail each."""
    rounds = 0
    while asked := [(search, value) for search in searches for value in search.asks()]:
        for (search, value), passed in zip(asked, simulate(asked), strict=True):
            search.tell(value, passed)
        rounds += 1
    return rounds
