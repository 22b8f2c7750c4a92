"""Waiting in tests, bounded by a count of short pauses."""

import time

PAUSE = 0.05


def poll(condition, count: int) -> bool:
    """True once condition() holds, checked up to count times a pause apart."""
    for _ in range(count):
        if condition():
            return True
        time.sleep(PAUSE)
    return condition()
