"""A pool of at most four ngspice runs at a time, where urgent jobs go first."""

import concurrent.futures
import heapq
import itertools
import threading

WORKERS = 4


class Pool:
    """concurrent.futures.ThreadPoolExecutor whose queue is ordered by priority (low first).

    Each job runs one ngspice process at a time (a ring job's retries run one after the
    other), so the pool never holds more than `workers` ngspice processes. Every submit
    queues one job and one runner; a runner takes whichever queued job is most urgent, so a
    bisection probe does not wait behind a long sweep.
    """

    def __init__(self, workers=WORKERS):
        if not 1 <= workers <= WORKERS:
            raise ValueError(f"pool size {workers} must be 1 to {WORKERS}")
        self._executor = concurrent.futures.ThreadPoolExecutor(max_workers=workers, thread_name_prefix="ngspice")
        self._heap = []
        self._lock = threading.Lock()
        self._order = itertools.count()
        self.count = 0

    def submit(self, function, *args, priority=10, **kwargs):
        future = concurrent.futures.Future()
        with self._lock:
            heapq.heappush(self._heap, (priority, next(self._order), future, function, args, kwargs))
            self.count += 1
        self._executor.submit(self._next)
        return future

    def _next(self):
        with self._lock:
            _, _, future, function, args, kwargs = heapq.heappop(self._heap)
        if not future.set_running_or_notify_cancel():
            return
        try:
            future.set_result(function(*args, **kwargs))
        except BaseException as error:  # handed to whoever waits on the future
            future.set_exception(error)

    def close(self, cancel=False):
        if cancel:
            with self._lock:
                for item in self._heap:
                    item[2].cancel()
        self._executor.shutdown(wait=True, cancel_futures=cancel)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(cancel=error is not None)
        return False
