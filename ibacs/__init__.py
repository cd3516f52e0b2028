#-------------------------------------------------------------------------------------------
# __init__.py               IBACS measurement package
#-------------------------------------------------------------------------------------------


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""
