import pytest

from tester.offset import trimmed_transition
from tester.search import MID_TRIM, Scheduler, SearchError, fixed_inputs, transition_search, trim_search


class Pipeline:
    """A converter whose code for a sample comes back three slots later, as in the transient."""

    def __init__(self, code_of, latency=3):
        self.code_of = code_of
        self.latency = latency
        self.present = (0.0, MID_TRIM)
        self.applied = {}
        self.slot = None

    def advance(self, slot):
        self.slot = slot
        done = slot - self.latency
        return self.code_of(*self.applied[done]) if done in self.applied else None

    def apply(self, request):
        if request is not None:
            self.present = request
        self.applied[self.slot] = self.present


def step_at(transition, trim_step=0.0):
    """D >= 32 above the transition; each trim code above mid moves it down by trim_step."""
    return lambda volts, trim: 32 if volts >= transition - (trim - MID_TRIM) * trim_step else 31


def run(searches, code_of):
    scheduler = Scheduler(Pipeline(code_of))
    return scheduler.run(searches), scheduler.slots


@pytest.mark.parametrize("transition", [7.3e-3, -7.3e-3, 0.2e-3, 31.9e-3, -31.9e-3])
def test_transition_found_to_half_a_millivolt(transition):
    found, _ = run({"a": transition_search(MID_TRIM)}, step_at(transition))
    assert abs(found["a"] - transition) <= 0.25e-3 + 1e-12


@pytest.mark.parametrize("transition", [50e-3, -100e-3, 0.5])
def test_transition_outside_the_first_bracket_widens_it(transition):
    found, _ = run({"a": transition_search(MID_TRIM)}, step_at(transition))
    assert abs(found["a"] - transition) <= 0.25e-3 + 1e-12


def test_transition_needs_a_step():
    with pytest.raises(SearchError):
        run({"a": transition_search(MID_TRIM)}, lambda volts, trim: 31)


def test_trim_search_finds_the_last_code_below_midscale():
    for transition, expected in [(7.3e-3, 11), (-7.3e-3, 4), (40e-3, 15), (-40e-3, 0)]:
        found, _ = run({"trim": trim_search()}, step_at(transition, 2e-3))
        assert found["trim"] == expected


def test_interleaved_searches_keep_their_own_codes():
    def chain():
        code = yield from trim_search()
        return code, (yield from transition_search(code))

    found, slots = run({"trimmed": chain(), "pretrim": transition_search(MID_TRIM)}, step_at(7.3e-3, 2e-3))
    code, trimmed = found["trimmed"]
    assert code == 11
    assert trimmed == pytest.approx(7.3e-3 - 3 * 2e-3, abs=0.25e-3)
    assert found["pretrim"] == pytest.approx(7.3e-3, abs=0.25e-3)
    assert slots <= 36


def test_fixed_inputs_come_back_in_order():
    requests = [(volts, MID_TRIM) for volts in (0.3, -0.2, 0.1, -0.4)]
    found, slots = run({"codes": fixed_inputs(requests)}, lambda volts, trim: round(volts * 100) + 50)
    assert found["codes"] == [80, 30, 60, 10]
    assert slots == 2 + len(requests) - 1 + 3


def test_scheduler_refuses_an_empty_request():
    def empty():
        yield []

    with pytest.raises(SearchError):
        run({"a": empty()}, step_at(0))


def test_scheduler_stops_a_search_that_never_ends():
    def endless():
        while True:
            yield [(0.0, MID_TRIM)]

    with pytest.raises(SearchError):
        Scheduler(Pipeline(step_at(0)), max_slots=30).run({"a": endless()})


@pytest.mark.parametrize("probes", [2, 3])
@pytest.mark.parametrize("transition", [7.3e-3, -12.1e-3, 60e-3])
def test_transition_with_several_probes_a_step(probes, transition):
    found, _ = run({"a": transition_search(MID_TRIM, probes=probes)}, step_at(transition))
    assert abs(found["a"] - transition) <= 0.25e-3 + 1e-12


@pytest.mark.parametrize("chunk", [1, 2, 3, 4])
def test_trim_search_gives_the_same_code_in_any_step_size(chunk):
    for transition, expected in [(7.3e-3, 11), (-7.3e-3, 4), (40e-3, 15), (-40e-3, 0)]:
        found, _ = run({"trim": trim_search(chunk=chunk)}, step_at(transition, 2e-3))
        assert found["trim"] == expected


def test_searches_refuse_empty_steps():
    with pytest.raises(SearchError):
        run({"a": transition_search(MID_TRIM, probes=0)}, step_at(0.0))
    with pytest.raises(SearchError):
        run({"trim": trim_search(chunk=0)}, step_at(0.0))


def asked(search, requests):
    """The search, with every request it makes noted in requests."""
    words = None
    try:
        while True:
            batch = search.send(words)
            requests += batch
            words = yield batch
    except StopIteration as stop:
        return stop.value


@pytest.mark.parametrize("transition", [0.3e-3, 0.7e-3, 9.6e-3])
def test_a_known_low_end_is_not_read_again(transition):
    requests = []
    search = asked(transition_search(MID_TRIM, 0.0, 16e-3, low_known=True), requests)
    found, _ = run({"a": search}, step_at(transition))
    assert abs(found["a"] - transition) <= 0.25e-3 + 1e-12
    assert len(requests) == 5 and all(volts > 0 for volts, _ in requests)


def test_a_known_low_end_still_widens_past_the_high_end():
    found, _ = run({"a": transition_search(MID_TRIM, 0.0, 16e-3, low_known=True)}, step_at(21.3e-3))
    assert found["a"] == pytest.approx(21.3e-3, abs=0.25e-3)


@pytest.mark.parametrize("transition", [7.3e-3, 12.9e-3, -6.1e-3])
def test_the_trimmed_transition_starts_at_zero_input(transition):
    found, slots = run({"trimmed": trimmed_transition(), "pretrim": transition_search(MID_TRIM)},
                       step_at(transition, 2e-3))
    code, trimmed = found["trimmed"]
    assert 0 < code < 15
    assert trimmed == pytest.approx(transition - (code - MID_TRIM) * 2e-3, abs=0.25e-3)
    assert 0 < trimmed < 2e-3
    assert slots <= 29
