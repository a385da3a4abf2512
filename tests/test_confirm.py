"""The transient confirmation of the trim choice searches again once, with the target moved by
the measured offset between the transient and the .ac."""
from novtank.benchkit import Bench


def fake_bench(cov_ac, cov_tran):
    """A bench whose transients give cov_tran(ct, rt) as coverage."""
    b = Bench.__new__(Bench)
    b.cov_ac = cov_ac
    b.centre = 3
    b.calls = []
    b.tran_deck = lambda name, sched, hold, ct, rt: (name, (ct, rt))

    def transients(decks):
        b.calls.append(decks)
        return {name: codes for name, codes in decks}
    b.transients = transients
    b.coverage = lambda w, hold: cov_tran(*w["c0"])
    return b, None, None


def row(ct, rt):
    # .ac coverage: falls 1 deg an rtrim code, and 3 deg a ctrim code off the centre (3)
    return 100.0 - 1.0 * rt - 3.0 * abs(ct - 3)


def test_in_band_at_first_pass():
    b, decks, cov = fake_bench(row, lambda ct, rt: row(ct, rt) + 0.2)
    ct, rt, w, c, passes = b.confirmed(3, 12, 10e-9)
    assert (ct, rt, passes) == (3, 12, 1) and len(b.calls) == 1


def test_moves_by_the_offset_in_either_direction():
    # the transient reads 3 deg above the .ac: .ac 85 is needed, rtrim 15 at the centre
    b, decks, cov = fake_bench(row, lambda ct, rt: row(ct, rt) + 3.0)
    ct, rt, w, c, passes = b.confirmed(3, 12, 10e-9)
    assert (ct, rt, passes, c) == (3, 15, 2, 88.0)
    # 3 deg below: .ac 91, rtrim 9
    b, decks, cov = fake_bench(row, lambda ct, rt: row(ct, rt) - 3.0)
    ct, rt, w, c, passes = b.confirmed(3, 12, 10e-9)
    assert (ct, rt, passes, c) == (3, 9, 2, 88.0)


def test_moves_ctrim_off_centre_when_rtrim_runs_out():
    # 10 deg above: .ac 78 is needed, out of reach at the centre (85 at rtrim 15) and one or
    # two codes off it (82, 79 at rtrim 15); three codes off, rtrim 13 gives 78
    b, decks, cov = fake_bench(row, lambda ct, rt: row(ct, rt) + 10.0)
    ct, rt, w, c, passes = b.confirmed(3, 12, 10e-9)
    assert passes == 2 and abs(ct - 3) == 3 and rt == 13 and c == 88.0


def test_at_most_two_passes():
    b, decks, cov = fake_bench(row, lambda ct, rt: 50.0)
    ct, rt, w, c, passes = b.confirmed(3, 12, 10e-9)
    assert passes == 2 and len(b.calls) == 2 and c == 50.0
