"""Error model of the pepper-trip monitor, built from block simulations at one corner."""


class ModelError(Exception):
    """A block run or an input cannot give a trustworthy model parameter."""
