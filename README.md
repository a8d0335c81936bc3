# Vismil

Vismil is a 1.2 V, 20 mA PMOS low-dropout regulator for the core supply domain
of a microcontroller, built from the SKY130 1.8 V devices. It runs from VIN of
1.6 V to 1.98 V over -40 C to 85 C, takes a 0.6 V reference from outside and
drives 100 uA to 20 mA into an external 1 uF capacitor with 0 to 0.3 ohm ESR.
Its main figure is untrimmed output accuracy of 2.5% over process, supply,
temperature and mismatch.

The loop is compensated by dynamic Miller compensation. A resistor in series
with an accumulation-mode PMOS capacitor wraps the NMOS second stage of the
error amplifier, which gives a low Miller pole and a zero below crossover.
Above the zero the amplifier's gain is flat, so the loop crosses over on the
output pole alone. The capacitor's gate bias follows the load current, and a
triode NMOS across the second resistor segment, driven from a sensed copy of
the pass current, lowers the flat gain at heavy load, so the pole-zero pair
and the crossover track the output pole from light to full load.

Transmission-gate test switches can tie VOUT to the feedback input (offset
test) or force the pass device off (quiescent test). A keyed SystemVerilog
controller enters either mode only after a 24-bit frame with the right key.

## Block diagram

```
        VIN
         |
   +-----+------+  IBIAS  +---------------------------+  GATE  +---------------+
   |  ldo_bias  |-------->|  ldo_core                 |------->| ldo_pass      |---+--> VOUT
   | beta mult. |         |  stage 1: lvt pair + SS   |        | pfet_01v8     |   |    1 uF + ESR
   | start-up   |  VREF ->|  stage 2: NMOS CS, P load |        | sense 1:100   |   |    0.1 to 20 mA
   +--+---+--+--+         |  Rc1, Rc2 + shunt, Cc     |        +-------+-------+   |
      |   |  |           |  sense 1/1000, OFF switch |<-- FB          | ISNS      |
      |   |  |           |  LIM pull-down on X       |<-- LIM         v           |
      |   |  |           +---------+--------------+--+     ^    +---------------+  |
      |   |  |      IBIAS_LIM      ^ SS           ^ OFFQ   +----| ldo_limit     |<-+ VOUT
      |   |  +---------------------|--------------|-------------| sense cascode |
      |   |                        |              |             | fold, LIM     |
      |   |  IBIAS_TSD   +---------+--------------+-+           +---------------+
      |   +------------->| ldo_thermal              |
      |    BIAS_OK ----->| PNP sensor, hysteresis   |   OFFQ to ldo_switches too
      |                  | hold, soft-start ramp    |<-- OFF
      |                  +--------------------------+
      |                                    +------------------------+   +-------------+
      |                                    | ldo_switches           |<--| ldo_divider |
      |                                    | TAP to FB (normal)     |TAP| R1 = R2     |
      |                                    | VOUT to FB (offset)    |   +-------------+
      |                                    | VIN to GATE (OFFQ)     |
      |                                    +-----------+------------+
      |                                            TIE | OFF
      |  BIAS_OK      +----------------------------+   |
      +-------------->| vismil_ctrl (SystemVerilog)|---+
   tclk tsel tdi ---->| keyed shift-in, mode reg.  |
   trst_n ----------->|                            |
                      +----------------------------+
```

| Block | File | Ports |
|---|---|---|
| ldo_bias | circuits/ldo_bias.spice | VIN VSS IBIAS IBIAS_LIM IBIAS_TSD BIAS_OK |
| ldo_core | circuits/ldo_core.spice | VIN VSS VREF FB GATE IBIAS OFF CCW LIM SS |
| ldo_pass | circuits/ldo_pass.spice | VIN GATE VOUT ISNS |
| ldo_divider | circuits/ldo_divider.spice | VOUT TAP VSS |
| ldo_switches | circuits/ldo_switches.spice | VIN VSS TAP FB VOUT GATE TIE OFF |
| ldo_limit | circuits/ldo_limit.spice | VIN VSS VOUT ISNS VREF IBIAS_LIM LIM |
| ldo_thermal | circuits/ldo_thermal.spice | VIN VSS VREF IBIAS_TSD OFF BIAS_OK OFFQ SS |
| vismil (top) | circuits/vismil.spice | VIN VSS VREF VOUT TIE OFF BIAS_OK TRST_N |
| vismil_ctrl | rtl/vismil_ctrl.sv | tclk trst_n tsel tdi bias_ok tie off |

In vismil the OFF input of ldo_core and ldo_switches is OFFQ, which ldo_thermal
raises while OFF is high, while the die is over temperature, and until BIAS_OK
rises at power-up. The soft-start ramp SS restarts from 0 V whenever OFFQ
falls.

## Modes

| Mode | Command byte | TIE | OFF | VOUT |
|---|---|---|---|---|
| normal | anything else, or no frame | 0 | 0 | 1.2 V |
| offset test | 0x5A | 1 | 0 | VREF plus the amplifier's offset |
| quiescent test | 0xA5 | 0 | 1 | decays with the load |

A frame is 24 bits shifted in LSB first on rising tclk while tsel is high,
and it takes effect on the first rising tclk with tsel low. Its low 16 bits
must be the key 0xC35A and its high byte is the command. A frame of any other
length or key returns the IP to normal mode. The controller is held in reset
while trst_n or BIAS_OK is low, and trst_n has a weak pull-down, so the IP
always powers up in normal mode.

## Results

Every figure in the table below comes from one whole sign-off run, the `.ci/run` of
commit b7bc033 on a clean clone on 2026-12-26 (run V). In it every locked row
holds, crossings.toml and ldo_core.toml end SIGNOFF PASS, and vismil.toml
ends SIGNOFF OPEN on the four rows of the project's own that signoff/pending
lists (Protection and power-up, below). In every row of signoff/vismil.toml
the error amplifier ldo_core is simulated from its extracted layout
(capacitance only), and the other blocks from their schematics with junction
areas and estimated wire loads. The table tags these figures "extracted
core". signoff's own table prints "met on the schematic" for them, because
not every block is drawn, and `make netlists` checks which core each run
simulated. The typical corner is tt (VIN 1.8 V, 27 C), and the worst
case is taken over tt, ss_cold, ss_hot, ff_cold and ff_hot, with 30 or 50
mismatch samples where the row asks for them. doc/datasheet.rst holds the
full electrical table, the pins and the datasheet's curves.

| Row | Limit | tt | Worst over the corners | Source |
|---|---|---|---|---|
| Offset sigma, 50 samples | 2 mV max (stretch 1.2 mV) | 0.997 mV | | extracted core |
| Test-mode offset against the mismatch bench | 0.5 mV max | 0.20 mV | | extracted core |
| VOUT at 1 mA, 30 samples a corner | 1.17 V to 1.23 V | 1.1947 V to 1.2062 V | 1.1942 V (ss_cold) to 1.2064 V (ff_hot) | extracted core |
| Model yield of the accuracy window | 99.7% min | 100% | 100% | model |
| Model against transistors, DC, 100 uA to 20 mA | 2 mV max | 0.0060 mV | 0.067 mV (ff_hot, 20 mA) | model |
| Phase margin, normal mode, 100 uA to 20 mA, ESR 0 and 0.3 ohm | 45 deg min | 68.9 deg | 64.4 deg (ss_cold, 20 mA, ESR 0) | extracted core |
| Phase margin, offset test, 100 uA, 1 mA and 20 mA, ESR 0 and 0.3 ohm | 45 deg min | 64.5 deg | 59.5 deg (ss_cold, 20 mA, ESR 0) | extracted core |
| Undershoot, 100 uA to 20 mA in 1 us | 60 mV max | 39.9 mV | 44.1 mV (ss_hot, ESR 0) | extracted core |
| Dropout at 20 mA | 300 mV max | 137 mV | 178 mV (ss_cold) | extracted core |
| Line regulation, 1.6 V to 1.98 V at 10 mA | 5 mV max | 0.28 mV | 0.33 mV (ff_hot) | extracted core |
| Ground current at 100 uA | 50 uA max (tt only) | 36.5 uA | | extracted core |
| Whole circuit with controller, VOUT at 1 mA in each normal-mode window | 1.17 V to 1.23 V | 1.1994 V | 1.1989 V (ss_cold) | extracted core |
| VOUT minus VREF in offset test, nominal circuit | 6 mV max | 0.13 mV | 0.39 mV (ss_cold) | extracted core |
| Supply current in quiescent test, 1 mA, read within 45 us of entry, VOUT above 1.15 V (project row) | 50 uA max | 20.2 uA | 32.9 uA (ff_hot) | extracted core |
| VOUT after a VIN ramp from 0 V and after a frame, trst_n open | 1.17 V to 1.23 V | 1.1971 V to 1.1999 V | 1.1965 V (ss_cold, 20 mA) | extracted core |
| Bias current after a slow VIN ramp | 0.5 uA min | 2.01 uA | 1.37 uA (ss_cold) | extracted core |
| Output noise, 10 Hz to 100 kHz (stretch) | 60 uVrms max | 41.5 uVrms | 46.0 uVrms (ss_hot) | extracted core |
| Controller bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus |
| Controller setup slack, slow and fast | 0 ns min | | 45.84 ns (slow) | routed, ORFS |
| Controller hold slack, slow and fast | 0 ns min | | 0.139 ns (fast) | routed, ORFS |
| Controller routing violations | 0 | | 0 | routed, ORFS |

The function bench also judges, by rows of the project's own, that TIE and
OFF stay below 0.1 V wherever they must be low (0.11 mV at most), and the
start-up bench judges the same after each VIN ramp and through a frame that
the open trst_n must keep out.

In normal mode Vismil keeps at least 45 degrees of phase margin from about
17 uA of external load upward (17 uA at tt, 16 uA at fs, 85 C and 1.6 V with
passives high, and 13 uA on ff_cold, `make loop-sweep` at commit 98c7f81,
doc/loop_sweep.md), so the specified 100 uA minimum load leaves ample
margin. With the divider's 10 uA alone the margin falls to 30 degrees at tt.
In offset test a bleed of about 50 uA loads VOUT, and the margin with no
external load is at least 68 degrees.

### Protection and power-up

A foldback current limit (ldo_limit) and a thermal shutdown (ldo_thermal)
sit beside the drawn core as schematic blocks. The force-off path also holds
the pass device off until BIAS_OK rises, and the loop's reference ramps up
over about 0.3 ms whenever that path releases. A damper on X (60 kohm and a
pfet_01v8 capacitor, drawn in ldo_core) keeps the core's X and GATE pair
from peaking in every state, limiting included. The limit senses through
ten fingers of the pass array (1:100) and copies the sensed current through
a stack of ten diode units. These figures come from run S, the `.ci/run` of
commit 3574258 on a clean clone (20 min 24 s on 8 cores), where every
locked row holds. The overload and foldback curves
in doc/datasheet.rst come from run T, the overload and foldback steps of
`make plots` at commit db06e09 (same circuit).

| Row (project's own) | Limit | Result, five corners |
|---|---|---|
| Start-up peak, 10 us and 1 ms ramps, 100 uA and 20 mA | 1.17 V to 1.23 V | 1.1965 V to 1.2018 V |
| VOUT after start-up into 20 mA constant current | 1.17 V to 1.23 V | 1.1965 V to 1.1973 V; 1.1947 V to 1.1956 V at fs, 85 C, 1.6 V (crossings) |
| Phase margin at 0.47 uF and 2.2 uF | 45 deg min | 52.1 deg (ff_cold, 2.2 uF, 100 uA) |
| Gain margin, normal mode and offset test | 10 dB min | 29.5 dB and 27.5 dB |
| Limit at VOUT 1.1 V | 45 mA to 75 mA | 51.4 mA to 62.2 mA |
| Limit at VOUT 1.1 V, 100 mismatch samples a corner | 45 mA to 75 mA | 49.5 mA to 66.2 mA |
| Limit's sigma over its mean | 3% max | 1.69% to 2.14% (about 10% before) |
| Limit at VOUT 1.1 V at the six crossings | 45 mA to 75 mA | 49.9 mA to 61.6 mA (45.8 mA to 76.8 mA before) |
| Limit loop phase margin, VOUT 0.1 V to 1.15 V, ESR 0 and 0.3 ohm | 45 deg min | 54.2 deg (ss_hot, 0.1 V; -57 deg at tt and -74 deg on ss_cold before) |
| Limit loop gain margin, same points | 10 dB min | 14.0 dB (ss_cold, 0.6 V) |
| Limit loop gain after crossover, highest | -10 dB max | -73.1 dB (tt, 0.6 V) |
| VIN current ripple in an overload held near 1 V, 0.5 V and 0 V | 2.25 mA max | 0.26 mA (63 mA to 188 mA peak to peak before) |
| VOUT while the overload is held | 1.15 V max | 0.04 V to 1.10 V |
| VOUT peak after the overload is released | 1.17 V to 1.23 V | 1.2089 V to 1.2122 V |
| Settled current into a 0.1 ohm short | 25 mA to 75 mA | 38.9 mA to 53.6 mA |
| GATE ripple over the short's last 100 us | 10 mV max | 0.004 mV |
| VOUT after a short is released, and its peak | 1.17 V to 1.23 V | 1.1989 V to 1.1997 V, peak 1.2101 V to 1.2115 V |
| Fold current at VOUT 0 V | 25 mA min | 38.5 mA to 53.1 mA |
| Thermal trip, VIN 1.6 V and 1.98 V | 140 C to 165 C | 148.9 C to 159.6 C |
| Thermal hysteresis | 15 C to 30 C | 25.0 C to 26.5 C |
| VOUT after a restart at 85 C | 1.17 V to 1.23 V | 1.1996 V to 1.1997 V, peak VIN current 20.8 mA to 21.9 mA |
| Peak VIN current leaving quiescent test after a long hold | 1.5 times the limit | 0.22 to 0.51 times |
| Peak VIN current after the first 2 us of a 0.1 ohm short | 67.5 mA max | 97.8 mA to 237.3 mA (open) |
| Peak VIN current leaving offset test | 1.5 times the limit | 1.02 to 2.95 times (open) |
| Peak VIN current after a VREF 200 us late | 1.5 times the limit | 0.84 to 2.12 times (open) |

The comparison node still rests at VIN, so the limit catches a short only
after a few microseconds, and leaving offset test or a late VREF draws up to
2.95 times the limit. Three attempts at a quicker catch met those rows at
the five corners and were withdrawn, because with them ngspice's transients
at -40 C no longer finished (doc/design_notes.rst, runs/quick_catch). Those
rows stay in signoff/pending as out of reach in this design, beside the
shutdown at 175 C on ss, whose operating point fails, so the configuration
ends SIGNOFF OPEN. doc/datasheet.rst gives the protection section and
doc/design_notes.rst the failures met.

### Controller layout

The controller goes through the kit's stock OpenROAD flow on sky130hd
(`make flow`, or the bench `flow` under signoff), timed at a slow corner (ss,
1.60 V, -40 C) and a fast one (ff, 1.95 V, -40 C) with a 5% derate. These
figures come from the flow bench of run D, and `make flow` at commit 174dc27
gave the same.

| Figure | Value |
|---|---|
| Die | 70 um by 70 um (core 58.9 um by 57.1 um) |
| Cells | 113, with 33 flip-flops and 28 hold buffers, besides 46 taps |
| tclk period | 100 ns (10 MHz) |
| Worst setup slack | 45.84 ns (slow) |
| Worst hold slack | 0.139 ns (fast) |
| Detailed-routing violations | 0 |

doc/design_notes.rst describes the constraints and the flow's settings.

### Crossing corners

The five signed corners tie each process corner to one end of the supply and
temperature ranges. `make crossings` runs each block's shortest bench at 22
other pairings that the specification allows (doc/crossings.rst). The first
cut missed the undershoot limit and the accuracy window at fs, 85 C and 1.6 V
with passives high, and its offset test read the pass device's leakage with
no load at 85 C. Both were mended, and signoff/crossings.toml keeps these
cases as rows of the project's own, which CI runs beside vismil.toml.

| Figure | First cut | Now (run D) |
|---|---|---|
| Undershoot at fs, 85 C, 1.6 V, passives high, ESR 0 | 67.2 mV | 43.8 mV |
| VOUT at 20 mA there, 30 samples | 1.163 V to 1.183 V | 1.191 V to 1.201 V |
| Offset-test reading with no load on ff_hot | 295 mV | 0.36 mV |

The first cut's figures are on its schematic: the first two from
`make crossings` (doc/crossings.rst, which runs commit 8136658 beside the
current one), the third from the mismatch bench at no load on ff_hot at
commit f1c4be7, before the bleed went in. The present figures are on the
extracted core, from the rows of signoff/crossings.toml in run D.

### Curves

doc/datasheet.rst shows the datasheet's curves, from `make plots` at commit
da1788d (run P): the load step both ways, VOUT through dropout, supply
rejection, output noise, start-up, the C-V curve of Cc, and VOUT over the
mismatch samples with the model's distribution. Phase margin against load
comes from run W, the phase-margin step of `make plots` at commit 98c7f81,
and the overload, foldback and constant-current start-up curves from the
later runs that the datasheet's Protection section names. In run P the load
step at tt with ESR 0 undershoots by 38.3 mV on the extracted core and
38.6 mV on the schematic, and recovers without ringing.

![Load step at tt](doc/load_step.png)

## Layout

The error amplifier ldo_core is drawn by layout/ldo_core.py (`make layout`).
Stage 1 sits in a substrate ring, with the common-centroid input pair, the
ABBA mirror and the small devices. Rc is a serpentine of res_high_po units
above Cc, whose well sits inside an n-well ring to VIN. Cc's well junction to
the substrate, which Magic does not extract as a device, is placed in vismil
on the core's CCW port. The core's own configuration,
`signoff run signoff/ldo_core.toml`, passes DRC (KLayout and Magic) and LVS
with an area of 9085 um2 (108.5 um by 83.8 um). Its one row, the FB to GATE
gain at 1 mA, gives 51.0 dB to 51.5 dB on the extracted netlist against a
48 dB limit (run D).

![Plan view of ldo_core](doc/ldo_core_layout.png)

The plan view is generated by `make layout` and committed.

What is not met or not built yet is listed in signoff/pending, which
`make test` prints at the end.

## Use

`make sim` runs every bench on the whole regulator at the typical corner and
prints its figures. `make test` builds the controller and the core's GDS,
runs the project's own tests, then `signoff run` on every configuration in
signoff/ (vismil.toml, crossings.toml and ldo_core.toml), checks the model's
spread against that run's samples (`make spread`) and prints signoff/pending.
The project's own tests are the controller testbench, the known-answer tests
of the loop bench's margin measurement, the supply rejection bench and the
plot scripts, the accuracy model's tests and the tests of the flow script's
report reading. `make plots` redraws every datasheet curve from one run of
its own, and doc/datasheet_table.py writes the datasheet's electrical table
(doc/electrical.rst) from a sign-off run (`make electrical RUN="NAME"`). `make crossings` and
`make loop-sweep` run longer sweeps outside CI and write their generated
tables into doc/. `make flow` takes the controller through the OpenROAD
flow in build/flow (about a minute and a half on two cores) and prints its
slack and routing figures, and `make model` runs the accuracy model at one
corner.

The project needs `signoff`, the sign-off command installed on the build
machine, besides ngspice with its d_cosim Icarus interface, Icarus Verilog and
the sky130A PDK under `$PDK_ROOT`, and Python's klayout module for the
layout. The controller's layout needs the OpenROAD flow scripts (ORFS) under
`$FLOW_HOME` (by default /opt/orfs/flow), with yosys, openroad and klayout.
The tests and `make plots` also need Python's numpy and matplotlib,
which .ci/run installs with pip. signoff runs every bench at the five
corners and judges each figure against the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, so the design is not signed off yet.

## Documents

- doc/datasheet.rst: pins, modes, operating conditions, the electrical table
  over the corners and the main curves.
- doc/design_review.rst: the findings of the plan's review, with the bench
  that covers each.
- doc/design_notes.rst: design and layout failures met on the way, with cause
  and fix, the drawn core's results, and the controller's layout.
- doc/crossings.rst: each block at the crossing corners (generated by
  `make crossings`).
- doc/loop_sweep.md: phase margin from no load to 20 mA (generated by
  `make loop-sweep`).
