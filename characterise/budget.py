from . import spice

# trials per corner, from the architecture's budget table; a bank searches its bits together at the cost of one ff
BUDGET = {"ff": 277, "ff_bank": 277, "latch": 254, "generator": 59}


def check(results):
    """Stop on the first cell and corner whose trial count passes its budget."""
    for result in results:
        try:
            limit = BUDGET[result["kind"]]
            trials = result["budget"]["trials"]
        except KeyError as missing:
            raise spice.CharacteriseError(f"a result has no {missing} to judge its budget by") from None
        if trials > limit:
            raise spice.CharacteriseError(f"{result['cell']} at {result['corner']['name']} took {trials} trials, "
                                          f"past its budget of {limit}")
