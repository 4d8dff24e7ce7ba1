"""plumsa tests of the lostref bench's reference phase step"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)
import lostref  # noqa: E402
import spice  # noqa: E402
from checks import Checks  # noqa: E402

T = Checks("lostref stimulus")
check = T.check


def main():
    rises = [10e-9 * k + 2e-9 for k in range(10)]
    falls = [r + 5e-9 for r in rises]
    r2, f2 = lostref.jumped(rises, falls, 42e-9, 2e-9)
    check("edges before the step stay", r2[:4] == rises[:4] and f2[:4] == falls[:4])
    check("edges from the step on come 2 ns earlier", abs(r2[4] - 40e-9) < 1e-15 and abs(f2[9] - (falls[9] - 2e-9)) < 1e-15,
          f"({r2[4] * 1e9:.3f} ns)")
    r3, _ = lostref.jumped(rises, falls, 42e-9, -2e-9)
    check("a negative step makes REF later", abs(r3[4] - 44e-9) < 1e-15)
    r4, f4 = lostref.jumped(rises, falls, 42e-9, 4.8e-9)
    check("a 4.8 ns step spreads over two periods", abs(r4[4] - 39.6e-9) < 1e-15 and abs(r4[5] - 47.2e-9) < 1e-15
          and abs(r4[6] - 57.2e-9) < 1e-15, f"({[round(x * 1e9, 3) for x in r4[4:7]]})")
    check("high phases keep 5 ns", all(abs(f - r - 5e-9) < 1e-15 for r, f in zip(r4, f4)))
    short_high = [r + 1.2e-9 for r in rises]
    T.raises("a step that crowds the edges fails", lambda: lostref.jumped(rises, short_high, 42.5e-9, 2e-9),
             spice.BenchError)
    T.finish()


if __name__ == "__main__":
    main()
