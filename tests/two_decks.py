import signal
import sys

from plover.cards import find_card
from plover.cli import guarded
from plover.deck import NOMINAL, arc_deck
from plover.kit import Kit
from plover.runner import Runner

# The runner starts the longer deck first, so that one comes first here.
FIRST = [(2.5074, 0.3)]
SECOND = [(0.0186, 0.001)]


def decks(kit):
    card = find_card("sg13g2_dfrbp_1", kit=kit)
    return [arc_deck(card, "capture_one", points, kit, NOMINAL) for points in (FIRST, SECOND)]


def run(build):
    kit = Kit()
    runner = Runner(kit, build, jobs=1)
    results = runner.run(decks(kit))
    for result in results:
        print(result.deck.name, "cached" if result.cached else "simulated", result.values)
    return 0 if all(result.ok for result in results) else 1


# Two small decks on one worker, for the interrupt tests. SIGINT gets Python's own handler
# here because a shell that starts a job in the background hands it SIGINT ignored.
if __name__ == "__main__":
    signal.signal(signal.SIGINT, signal.default_int_handler)
    sys.exit(guarded(lambda: run(sys.argv[1])))
