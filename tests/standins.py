from concurrent.futures import Future
from contextlib import contextmanager


class InlinePool:
    """The runner's pool for a stand-in runner: each batch of decks runs as it is given."""

    @contextmanager
    def pool(self):
        yield self

    def submit(self, decks):
        futures = []
        for result in self.run(decks):
            future = Future()
            future.set_result(result)
            futures.append(future)
        return futures
