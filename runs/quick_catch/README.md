# Quick catch on a short: three attempts

Records of the three attempts at the rows short_peak_current, offset_exit_current and
late_vref_current. Each folder holds the row lines that signoff printed for the runs named
below (signoff sim, one corner a run, schematic ldo_limit, extracted ldo_core). The attempts
met the three rows at the five signed corners, and each failed a transient at -40 C that
the design as committed passes, so the limit went back to its design without the rest and
the catch, and the three rows stay in signoff/pending as out of reach in that design.

| Attempt | Limit netlist | Rows at five corners | What failed |
|---|---|---|---|
| 1 | commit ef72f10: rest on a replica of the LIM driver, catch above 1.1 times, NMOS slew aid on the sense cascode's gate, LIM capped at 12 uA | mode_exit, limit, overload, limit_loop all met (attempt1/five_corners_...) | mismatch on ss_cold: sample 6 had not finished after 30 minutes (attempt1/mismatch_ss_cold.txt); start-up into 20 mA on ss_cold ran over 8 minutes and was stopped |
| 2 | attempt 1 with a 0.5 pF MIM from VOUT in place of the NMOS slew aid and no LIM cap | short peak 43.7 mA to 62.5 mA; offset exit up to 1.61 times on ss_hot (attempt2/rows.txt) | offset_exit_current on ss_hot; mode_exit on ss_cold ran over 15 minutes without a per-node shunt; start-up at the cold crossings timed out at 240 s on two of six runs (attempt2/crossings_startup_cold.txt) |
| 3 | commits 3569946 and 91f82e2: attempt 2 with the LIM cap, its gate through one resistor unit | mode_exit met at every corner, offset exit up to 1.46 times, late VREF up to 1.18 times (attempt3/) | in `.ci/run` on a clean clone of 91f82e2 the start-up bench at the crossings sf at -40 C and 1.6 V (100 uA) and ss at -40 C, 1.8 V and 1.98 V ran about 10 minutes each and the run was stopped |

The design as committed (no rest, no catch) runs the six cold start-up crossings in 52 s to
58 s each and six mismatch samples on ss_cold to the end (runs made at the commit that
restored it).
