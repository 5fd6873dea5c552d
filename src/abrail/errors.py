"""Errors that abrail raises on bad input. Each says what is wrong and what to do."""


class AbrailError(Exception):
    """Base class: a clear, user-facing failure."""


class SpecError(AbrailError):
    """The slice spec (slice_spec.toml) cannot be read, or a value in it is of the wrong kind."""


class KitError(AbrailError):
    """The process kit is missing or not the one expected."""


class NetlistError(AbrailError):
    """A hand-written netlist cannot be read or is not a cell we can build."""


class PlacementError(AbrailError):
    """No placement satisfies the constraints; names the constraint."""


class RoutingError(AbrailError):
    """No routing fits the fixed track count; names the net."""


class ToolError(AbrailError):
    """An external tool (KLayout deck, ngspice, ...) failed to run."""
