"""The transient confirmation of the trim choice moves rtrim once, by the measured offset."""
from novtank.benchkit import Bench


def fake_bench(cov_ac, cov_tran):
    b = Bench.__new__(Bench)
    b.cov_ac = cov_ac
    b.calls = []

    def transients(decks):
        b.calls.append(decks)
        return {"rt": decks}
    b.transients = transients
    return b, (lambda rt: rt), (lambda w: cov_tran(w["rt"]))


def row(rt):
    return 100.0 - 2.0 * rt  # .ac coverage falls 2 deg a code


def test_in_band_at_first_pass():
    b, decks, cov = fake_bench(lambda ct, rt: row(rt), lambda rt: row(rt) + 0.2)
    rt, w, c, passes = b.confirmed(3, 6, decks, cov)
    assert (rt, passes) == (6, 1) and len(b.calls) == 1


def test_moves_by_the_offset_in_either_direction():
    # the transient reads 3 deg above the .ac: from rtrim 6 (.ac 88) to 8 (.ac 84 + 3 = 87)
    # or 7 (.ac 86 + 3 = 89): 7.5 is the exact point, the nearer to 88 wins
    b, decks, cov = fake_bench(lambda ct, rt: row(rt), lambda rt: row(rt) + 3.0)
    rt, w, c, passes = b.confirmed(3, 6, decks, cov)
    assert passes == 2 and rt in (7, 8) and abs(c - 88.0) <= 1.0
    # 3 deg below
    b, decks, cov = fake_bench(lambda ct, rt: row(rt), lambda rt: row(rt) - 3.0)
    rt, w, c, passes = b.confirmed(3, 6, decks, cov)
    assert passes == 2 and rt in (4, 5) and abs(c - 88.0) <= 1.0


def test_at_most_two_passes():
    b, decks, cov = fake_bench(lambda ct, rt: row(rt), lambda rt: 50.0)
    rt, w, c, passes = b.confirmed(3, 6, decks, cov)
    assert passes == 2 and len(b.calls) == 2 and c == 50.0
