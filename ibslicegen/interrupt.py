# ============================================================================
# interrupt.py    SIGINT and SIGTERM during builds and solver runs
# ============================================================================

import contextlib
import os
import select
import signal
import threading

SIGNALS = (signal.SIGINT, signal.SIGTERM)

# seconds between the watcher's looks for a signal
POLL = 0.1

# reentrant, because the signal handler can run in the main thread while it holds the lock
_lock = threading.RLock()
_received = []             # number of the first signal taken
_stops = {}                # token -> call that ends a running solver


class Interrupted(Exception):
    def __init__(self, number, text=None):
        self.number = number
        super().__init__(text or f"stopped by {signal.Signals(number).name}")


def check():
    """Raise Interrupted once a signal has been taken."""
    if _received:
        raise Interrupted(_received[0])


@contextlib.contextmanager
def solving(stop):
    """Let the watcher end the solver run of the block by calling stop."""
    token = object()
    with _lock:
        _stops[token] = stop
    try:
        check()
        yield
    finally:
        with _lock:
            del _stops[token]
    check()


def take(number, frame=None):
    with _lock:
        if not _received:
            _received.append(number)


def watch(reading, done):
    # A stop request made before the solver has started is lost in z3 and CP-SAT, so the
    # requests are repeated at each look until the block has left its solver.
    while not done.is_set():
        ready, _, _ = select.select([reading], [], [], POLL)
        if ready:
            for number in os.read(reading, 64):
                if number in SIGNALS:
                    take(number)
        with _lock:
            if _received:
                for stop in _stops.values():
                    stop()


@contextlib.contextmanager
def watched():
    """Run the block with SIGINT and SIGTERM taken by a watcher thread, which ends the
    solver run of the moment. The block raises Interrupted at its next check.

    A Python handler runs only between bytecodes of the main thread, so not while a solver
    runs, and an exception that it raises is dropped when it lands in a __del__. Here the
    handler only notes the signal, and the wakeup file descriptor wakes the watcher, in
    whichever thread the signal arrived.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    _received.clear()
    reading, writing = os.pipe()
    os.set_blocking(writing, False)
    previous = {number: signal.signal(number, take) for number in SIGNALS}
    wakeup = signal.set_wakeup_fd(writing)
    done = threading.Event()
    watcher = threading.Thread(target=watch, args=(reading, done), name="signal watcher",
                               daemon=True)
    watcher.start()
    try:
        yield
    finally:
        done.set()
        watcher.join()
        signal.set_wakeup_fd(wakeup)
        for number, action in previous.items():
            signal.signal(number, action)
        os.close(reading)
        os.close(writing)

        # later solver runs of this process must not see this signal
        taken = list(_received)
        _received.clear()
    if taken:
        raise Interrupted(taken[0])
