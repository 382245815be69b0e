# Design notes

Design failures met on the way, each with its cause and fix. Figures name the bench that gave them.

## Clock generator

- **clkc and the phi1a/phi2a advance spread too wide over corners.** With balanced sense inverters after the
  RC delays, clkc moved by 1.96 times from ff_hot to ss_cold against the 2 times that its 1.5 to 3 ns window
  allows, and the advance by 2.1 times. The gate delays add to the RC, and a mid-rail sense threshold sits
  relatively late at ss_cold. We now sense with a strong PMOS and a weak 0.3u/1u NMOS, whose threshold near
  vdd - Vtp moves against the RC spread. The spread is now 1.64 times for clkc, 1.8 times for the advance and
  1.21 times for dl (``clockgen`` bench).
- **A 20 ps transient step cost 93 s per corner** in the clock bench. A 0.2 ns step gives the same edges within
  the print resolution and takes 21 s.
- **The run-stop check gave false alarms.** Its window ran into the next cycle's phi1 and a 50 ps reference
  window held no time points. The window is now 85 ns and the reference window 0.7 ns (``clockgen_stop``).

## Benches

- **meas results were read as figures.** Every ``meas`` prints a "name = value" line, which signoff reads as a
  figure. Block benches send meas output to /dev/null and take averages with a masked ``mean()``.
- **{vdd} is not expanded inside .control.** Every threshold that used it was invalid and every measurement
  failed. Benches take the supply from the saved ``v(vdd)`` or use a fixed logic threshold of 0.5 V, which
  suits every corner.
