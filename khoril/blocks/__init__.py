from . import uwb_bias, uwb_driver, uwb_front


def blocks():
    """Every block of the pulse generator that is drawn so far."""
    return [uwb_front.block(), uwb_driver.block(), uwb_bias.block()]
