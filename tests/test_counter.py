# Johnson counter recovery tests
import concurrent.futures
import time

import pytest

from cinch_tone.cells import logic
from cinch_tone.characterise import flop_timing

KITS = ("sky130", "sg13g2")
WORKERS = 3

# Hold RN low over the first two clock edges
RESET_START = (1, 0, 1, 0, 1)
RESET_NS = 110.0
ILLEGAL = logic.illegal_states()


def test_legal_states_count_in_order():
    sequence = [logic.state_text(state) for state in logic.LEGAL]
    print("legal sequence:", " ".join(sequence))
    for index, state in enumerate(logic.LEGAL):
        assert logic.next_state(state) == logic.LEGAL[(index + 1) % len(logic.LEGAL)]


def test_every_state_returns_within_ten_clocks():
    # Walk all 32 states through the D1 logic
    assert len(logic.all_states()) == 32 and len(ILLEGAL) == 22
    clocks = {logic.state_text(state): logic.clocks_to_legal(state) for state in logic.all_states()}
    print("clocks to the count:", ", ".join(f"{name} {count}" for name, count in clocks.items()))
    assert all(clocks[logic.state_text(state)] == 0 for state in logic.LEGAL)
    assert all(count is not None and count <= logic.RECOVERY_CLOCKS for count in clocks.values())
    assert max(clocks.values()) == 10


def test_plain_counter_keeps_its_loops():
    stuck = [logic.state_text(state) for state in ILLEGAL if logic.clocks_to_legal(state, logic.plain_first_stage) is None]
    print(f"plain D1 = not Q5: {len(stuck)} of 22 illegal states never return")
    assert len(stuck) == 22


def test_state_of_wrong_length_fails():
    with pytest.raises(logic.LogicError, match="is not 5 bits") as error:
        logic.next_state((1, 0, 1))
    print(error.value)


def test_recovery_of_a_clean_count_is_zero():
    states = [logic.LEGAL[index % 10] for index in range(3, 16)]
    assert logic.recovery_clocks(states) == 0


def test_recovery_just_past_the_limit_is_counted():
    # Eleven illegal samples, then the count
    states = [(0, 1, 0, 1, 0)] * 11 + [logic.LEGAL[0], logic.LEGAL[1]]
    found = logic.recovery_clocks(states)
    print(f"recovered after {found} clocks, limit {logic.RECOVERY_CLOCKS}")
    assert found == 11 and found > logic.RECOVERY_CLOCKS


def test_recovery_that_leaves_the_count_fails():
    states = [logic.LEGAL[0], logic.LEGAL[1], logic.LEGAL[5]]
    assert logic.recovery_clocks(states) is None


def test_garbled_sample_fails():
    with pytest.raises(logic.LogicError, match="is not 5 bits"):
        logic.recovery_clocks([(0, 0, 0, 0, 2), logic.LEGAL[1]])
    with pytest.raises(logic.LogicError, match="cannot show a count"):
        logic.recovery_clocks([logic.LEGAL[0]])


def run_state(kit_name, netlist, state, work, reset_ns=None):
    # Run one illegal start at the kit's typical supply
    kit = flop_timing.kit_setup(kit_name)
    vdd = kit["supply"]
    deck = logic.counter_deck(kit, netlist, state, vdd, reset_ns=reset_ns)
    raw = flop_timing.run_ngspice(kit, work / f"{logic.state_text(state)}_{'reset' if reset_ns else 'run'}", deck)
    time_points, vectors = flop_timing.read_vectors(raw, [f"v(q{stage})" for stage in range(1, 6)])
    states = logic.sampled_states(time_points, vectors, vdd)
    return states, logic.recovery_clocks(states)


@pytest.fixture(scope="module", params=KITS)
def recoveries(request, tmp_path_factory):
    # Netlist the counter and run the 22 starts, three at a time
    kit_name = request.param
    work = tmp_path_factory.mktemp(f"counter_{kit_name}")
    netlist = flop_timing.netlist_cell(kit_name, "johnson_counter", work / "netlist")
    started = time.monotonic()
    results = {"kit": kit_name}
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_state, kit_name, netlist, state, work): state for state in ILLEGAL}
        futures[pool.submit(run_state, kit_name, netlist, RESET_START, work, RESET_NS)] = "reset"
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            state = futures[future]
            try:
                results[state] = future.result()
            except (flop_timing.TimingError, logic.LogicError) as error:
                results[state] = error
            name = state if state == "reset" else logic.state_text(state)
            print(f"counter {kit_name}: {count}/{len(futures)} {name} done at {time.monotonic() - started:.0f} s",
                  flush=True)
    return results


@pytest.mark.built
@pytest.mark.parametrize("state", ILLEGAL, ids=logic.state_text)
def test_transistor_counter_recovers(recoveries, state):
    result = recoveries[state]
    if isinstance(result, Exception):
        pytest.fail(f"{logic.state_text(state)}: the run failed: {result}")
    states, clocks = result
    assert states[0] == state, f"the run started in {logic.state_text(states[0])}, not in the state set by .ic"
    sequence = " ".join(logic.state_text(sample) for sample in states)
    expected = logic.clocks_to_legal(state)
    print(f"{recoveries['kit']} {logic.state_text(state)}: {sequence}; recovered after {clocks} clocks, "
          f"logic model {expected}")
    assert clocks is not None and clocks <= logic.RECOVERY_CLOCKS, (
        f"{logic.state_text(state)} on {recoveries['kit']} at tt: not in the count after {logic.RECOVERY_CLOCKS} clocks ({sequence})")
    assert clocks == expected


@pytest.mark.built
def test_reset_holds_the_counter_and_releases_it_in_order(recoveries):
    result = recoveries["reset"]
    if isinstance(result, Exception):
        pytest.fail(f"the reset run failed: {result}")
    states, _ = result
    sequence = " ".join(logic.state_text(sample) for sample in states)
    print(f"{recoveries['kit']}: RN low until {RESET_NS:g} ns from {logic.state_text(RESET_START)}: {sequence}")
    assert states[:3] == [logic.LEGAL[0]] * 3
    assert states[3:] == [logic.LEGAL[index % 10] for index in range(1, len(states) - 2)]
