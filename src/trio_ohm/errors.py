"""Expected failures: each carries a one-line message for the designer."""


class TrioOhmError(Exception):
    """An expected failure: bad input, a missing tool, an impossible request."""


class UsageError(TrioOhmError):
    """Malformed or out-of-range user input."""


class ToolError(TrioOhmError):
    """An external tool is missing, crashed, or timed out."""


class SimulationError(ToolError):
    """An ngspice run failed, did not converge, or lost a measurement."""

    def __init__(self, message: str, deck: str | None = None):
        super().__init__(f"{message} (deck: {deck})" if deck else message)
        self.deck = deck
