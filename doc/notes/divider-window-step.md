# Divider Testbench Window Step

## 1 Rule

A numerical setting of a testbench is good enough when it moves no figure by
more than 3 % of its row's limit or of the quantity's resolution. For the
divider testbench that is 0.09 degree of quadrature error (3 % of 3 degrees,
below the 0.1 degree resolution) and 0.09 % of duty-cycle error. The step limit
of the measured window (fine_step of the step_pacer device, from 4.5 ns on) was
checked against this rule.

## 2 Check

The deck was run with the window step at 1.5 ps (as built), 2 ps and 3 ps, with
mismatch seeds 1 to 3 at tt, slow and fast, two runs at a time, and the figures
were computed by arlinq.divider (runs in run/divider-window). Everything else
in the deck was left as it is. The largest differences from the 1.5 ps runs are
given below.

| Window step | quad_error_deg | duty_error_pct | Single lane spacing | Single lane duty | Window table rows |
|---|---|---|---|---|---|
| 2 ps | +0.057 (slow, seed 1) | -0.023 (slow, seed 3) | 0.133 (slow, seed 2) | 0.049 | 778 against 1036 |
| 3 ps | +0.105 (slow, seed 2) | -0.027 (slow, seed 3) | 0.158 (slow, seed 2) | 0.076 | 519 against 1036 |

At tt and fast every figure stays within 0.01 degree and 0.003 % at both steps,
so only the slow corner, where the window is not fully settled, decides.

## 3 Result

The 3 ps step moves the worst-lane quadrature error by 0.105 degree and fails.
The 2 ps step keeps both row figures within the rule but moves one lane spacing
by 0.133 degree at slow with seed 2, more than the 0.1 degree resolution, so it
fails for that printed figure. The window step therefore stays at 1.5 ps. The
2 ps step would have saved about a quarter of the points of the window, which
is roughly a tenth of a sample's run, so the budget of 30 CPU seconds a sample
still rests on faster settling of the buffers' coupling.

The runs took 25 to 36 CPU seconds a sample at 1.5 ps with four to six
simulations on the 8 cores, against 66 to 80 under the load of a whole
sign-off run.
