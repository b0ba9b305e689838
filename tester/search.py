"""Searches on the output code, and the scheduler that runs them through the converter's pipeline."""

MIDSCALE = 32
TRIM_BITS = 4
MID_TRIM = 1 << (TRIM_BITS - 1)


class SearchError(RuntimeError):
    pass


def trim_search(bits=TRIM_BITS, chunk=2):
    """Successive approximation of the trim code, MSB first, on D >= 32 at zero input.

    A higher code raises the code at zero input, so we keep the largest trial that still reads below 32.
    Each step decides chunk bits at once, with 2^chunk - 1 trials in one batch, so the pipeline's slots
    are not left empty while a single trial waits for its code. chunk = 1 is plain successive approximation.
    Returns the largest code that reads below 32 (0 if none does).
    """
    if chunk < 1:
        raise SearchError("a trim step decides one bit or more")
    code, position = 0, bits
    while position > 0:
        width = min(chunk, position)
        position -= width
        trials = [code | (step << position) for step in range(1, 1 << width)]
        words = yield [(0.0, trial) for trial in trials]
        for trial, word in zip(trials, words):
            if word < MIDSCALE:
                code = trial
    return code


def transition_search(trim, low=-32e-3, high=32e-3, resolution=0.5e-3, limit=0.8, probes=1, low_known=False):
    """The input at which D goes from 31 to 32, to resolution volts, at a fixed trim code.

    Each step splits the bracket into probes + 1 parts with one batch of probes (probes = 1 is
    bisection). We take the ends to bracket the transition and read an end only when the search runs
    into it. Where that end fails, the bracket moves past it at twice the width, up to limit volts.
    low_known says that a code below 32 was read at low already, at this trim code in this transient.
    """
    if probes < 1:
        raise SearchError("a transition step needs one probe or more")
    high_known = False
    while True:
        first_low, first_high = low, high
        while high - low > resolution * (1 + 1e-9):
            count = min(probes, max(1, int(round((high - low) / resolution)) - 1))
            points = [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]
            words = yield [(point, trim) for point in points]
            above = [point for point, word in zip(points, words) if word >= MIDSCALE]
            below = [point for point, word in zip(points, words) if word < MIDSCALE]
            if above:
                high = min(above)
                low = max([point for point in below if point < high], default=low)
            else:
                low = max(below)

        width = first_high - first_low
        if low == first_low and not low_known:
            (word,) = yield [(low, trim)]
            if word >= MIDSCALE:
                if low <= -limit:
                    raise SearchError(f"the code is 32 or more even at {low * 1e3:g} mV")
                low, high, low_known, high_known = max(low - 2 * width, -limit), low, False, True
                continue
            low_known = True
        if high == first_high and not high_known:
            (word,) = yield [(high, trim)]
            if word < MIDSCALE:
                if high >= limit:
                    raise SearchError(f"the code is below 32 even at {high * 1e3:g} mV")
                low, high, low_known, high_known = high, min(high + 2 * width, limit), True, False
                continue
            high_known = True
        return (low + high) / 2


def fixed_inputs(requests):
    """Applies the requests in consecutive slots and returns their codes."""
    words = yield list(requests)
    return words


class Scheduler:
    """Runs searches through a pipeline whose code for a sample appears latency slots after it.

    A search is a generator. It yields a list of requests, each (differential input in volts, trim code),
    is sent the list of codes read for them, and returns its result. The pipeline has advance(slot),
    which runs the converter to the point where slot's input is applied and returns the code of sample
    slot - latency (None before the first), and apply(request), where None holds the present input.
    Slots before warmup are not used. Afterwards, slots is the last slot that was run to.
    """

    def __init__(self, pipeline, latency=3, warmup=2, max_slots=200):
        self.pipeline = pipeline
        self.latency = latency
        self.warmup = warmup
        self.max_slots = max_slots
        self.slots = 0

    def run(self, searches):
        queues, issued, words, results = {}, {}, {}, {}
        owner_of = {}

        def next_batch(name, sent):
            try:
                batch = searches[name].send(sent)
            except StopIteration as stop:
                results[name] = stop.value
                queues.pop(name)
                return
            if not batch:
                raise SearchError(f"search {name} asked for nothing")
            queues[name], issued[name], words[name] = list(batch), 0, {}

        for name in searches:
            queues[name] = []
            next_batch(name, None)
        order = list(searches)

        for slot in range(self.max_slots):
            word = self.pipeline.advance(slot)
            done = slot - self.latency
            if done in owner_of:
                if word is None:
                    raise SearchError(f"no code was read for sample {done}")
                name, index = owner_of.pop(done)
                words[name][index] = word
                if issued[name] == len(words[name]) and not queues[name]:
                    next_batch(name, [words[name][i] for i in range(issued[name])])

            if not queues and not owner_of:
                self.slots = slot
                return results

            request = None
            if slot >= self.warmup:
                for name in order:
                    if queues.get(name):
                        request = queues[name].pop(0)
                        owner_of[slot] = (name, issued[name])
                        issued[name] += 1
                        order.remove(name)
                        order.append(name)
                        break
            self.pipeline.apply(request)
        raise SearchError(f"the searches did not end within {self.max_slots} slots")
