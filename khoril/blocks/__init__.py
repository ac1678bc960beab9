from . import uwb_ctrl, uwb_driver, uwb_front


def blocks():
    """Every block of the pulse generator that is drawn so far."""
    return [uwb_ctrl.block(), uwb_front.block(), uwb_driver.block()]
