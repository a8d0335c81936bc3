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
   +-----+------+  IBIAS  +---------------------------+  GATE  +-----------+
   |  ldo_bias  |-------->|  ldo_core                 |------->| ldo_pass  |---+--> VOUT
   | beta mult. |         |  stage 1: lvt pair        |        | pfet_01v8 |   |    1 uF + ESR
   | start-up   |  VREF ->|  stage 2: NMOS CS, P load |        +-----------+   |    0.1 to 20 mA
   +-----+------+         |  Rc1, Rc2 + shunt, Cc     |                        |
         |                |  sense 1/1000, OFF switch |<-- FB                  |
      BIAS_OK             +---------------------------+     |                  |
         |                                 +----------------+-------+   +-----+-------+
         |                                 | ldo_switches           |<--| ldo_divider |
         |                                 | TAP to FB (normal)     |TAP| R1 = R2     |
         |                                 | VOUT to FB (offset)    |   +-------------+
         |                                 | VIN to GATE (force-off)|
         |                                 +-----------+------------+
         |                                         TIE | OFF
         |            +----------------------------+   |
         +----------->| vismil_ctrl (SystemVerilog)|---+
   tclk tsel tdi ---->| keyed shift-in, mode reg.  |
   trst_n ----------->|                            |
                      +----------------------------+
```

| Block | File | Ports |
|---|---|---|
| ldo_bias | circuits/ldo_bias.spice | VIN VSS IBIAS BIAS_OK |
| ldo_core | circuits/ldo_core.spice | VIN VSS VREF FB GATE IBIAS OFF CCW |
| ldo_pass | circuits/ldo_pass.spice | VIN GATE VOUT |
| ldo_divider | circuits/ldo_divider.spice | VOUT TAP VSS |
| ldo_switches | circuits/ldo_switches.spice | VIN VSS TAP FB VOUT GATE TIE OFF |
| vismil (top) | circuits/vismil.spice | VIN VSS VREF VOUT TIE OFF BIAS_OK TRST_N |
| vismil_ctrl | rtl/vismil_ctrl.sv | tclk trst_n tsel tdi bias_ok tie off |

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

Every figure below comes from one whole sign-off run,
`signoff run signoff/vismil.toml` at commit 7389653 (run B, 2026-12-24), and
is tagged with the netlist that made it. All are on the schematic, with
junction areas and estimated wire loads, because no block is drawn yet. The
model rows have no model yet. The typical corner is tt (VIN 1.8 V, 27 C), and
the worst case is taken over tt, ss_cold, ss_hot, ff_cold and ff_hot, with
30 or 50 mismatch samples where the row asks for them.

| Row | Limit | tt | Worst over the corners | Source |
|---|---|---|---|---|
| Offset sigma, 50 samples | 2 mV max (stretch 1.2 mV) | 1.04 mV | | schematic |
| Test-mode offset against the mismatch bench | 0.5 mV max | 0.21 mV | | schematic |
| VOUT at 1 mA, 30 samples a corner | 1.17 V to 1.23 V | 1.1927 V to 1.2057 V | 1.1921 V (ss_cold) to 1.2059 V (ff_hot) | schematic |
| Model yield of the accuracy window | 99.7% min | not built | | model |
| Model against transistors, DC | 2 mV max | not built | | model |
| Phase margin, normal mode, 100 uA to 20 mA, ESR 0 and 0.3 ohm | 45 deg min | 68.5 deg | 64.3 deg (ff_cold, 100 uA, ESR 0) | schematic |
| Phase margin, offset test | 45 deg min | 78.6 deg | 76.9 deg (ff_hot, 100 uA, ESR 0) | schematic |
| Undershoot, 100 uA to 20 mA in 1 us | 60 mV max | 39.8 mV | 43.7 mV (ss_hot, ESR 0) | schematic |
| Dropout at 20 mA | 300 mV max | 139 mV | 181 mV (ss_cold) | schematic |
| Line regulation, 1.6 V to 1.98 V at 10 mA | 5 mV max | 0.20 mV | 0.30 mV (ff_hot) | schematic |
| Ground current at 100 uA | 50 uA max (tt only) | 28.0 uA | | schematic |
| Whole circuit with controller, VOUT at 1 mA | 1.17 V to 1.23 V | 1.1994 V | 1.1989 V (ss_cold) | schematic |
| VOUT minus VREF in offset test, nominal circuit | 6 mV max | 0.13 mV | 0.37 mV (ss_cold) | schematic |
| VOUT after a VIN ramp from 0 V, trst_n open | 1.17 V to 1.23 V | 1.197 V to 1.200 V | 1.196 V (ff_hot, 20 mA) | schematic |
| Bias current after a slow VIN ramp | 0.5 uA min | 2.01 uA | 1.37 uA (ss_cold) | schematic |
| Output noise, 10 Hz to 100 kHz (stretch) | 60 uVrms max | 42.3 uVrms | 46.4 uVrms (ss_hot) | schematic |
| Controller bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus |
| Controller setup and hold slack, routing violations | 0 ns min, 0 | not built | | |

At the plan's two hardest loop points run B gives these phase margins:

| Corner | Load | ESR | Normal mode | Offset test |
|---|---|---|---|---|
| ff_cold | 20 mA | 0 | 83.5 deg | 84.9 deg |
| ff_cold | 20 mA | 0.3 ohm | 104.9 deg | 131.5 deg |
| ss_cold | 100 uA | 0 | 69.0 deg | 79.0 deg |
| ss_cold | 100 uA | 0.3 ohm | 70.4 deg | 81.7 deg |

The C-V curve of Cc (`make cv`, below) sets its size. Of the five corners,
Cc's bias at 100 uA is lowest on ss_cold (0.14 V, `cc_bias_v` of the loop
bench in run B), where the curve still gives about 16 pF.

![C-V curve of Cc](doc/cc_cv.png)

The load step at tt with ESR 0 (load_step bench, `make step`) undershoots by
39.8 mV and recovers without ringing, while GATE swings by about 0.5 V.

![Load step at tt](doc/load_step.png)

Both plots are generated by `make plots` (doc/plot_cc_cv.py and
doc/plot_load_step.py) and committed as the datasheet's curves.

## Layout

The error amplifier ldo_core is drawn by layout/ldo_core.py (`make layout`):
stage 1 in a substrate ring, with the common-centroid input pair, the ABBA
mirror and the small devices, then Rc as a serpentine of res_high_po units
above Cc, whose well sits inside an n-well ring to VIN. The core's own
configuration, `signoff run signoff/ldo_core.toml`, passes DRC and LVS with an
area of 9085 um2 (108.5 um by 83.8 um), and its one row, the FB to GATE gain
at 1 mA, gives 50.98 dB to 51.54 dB on the extracted netlist against a 48 dB
limit. Every row of signoff/vismil.toml now simulates the extracted core,
while the other blocks stay schematic. The results table above comes from
run B, before the layout.

![Plan view of ldo_core](doc/ldo_core_layout.png)

The plan view is generated by `make layout` and committed.

What is not met or not built yet is listed in signoff/pending, which
`make test` prints at the end.

## Use

`make sim` runs every bench on the whole regulator at the typical corner and
prints its figures. `make test` builds the controller and the core's GDS, runs
the project's own tests (the controller testbench and the known-answer tests
of the loop bench's margin measurement), then the whole sign-off of both
configurations, and prints signoff/pending. `make plots` redraws the two datasheet plots.

The project needs `signoff`, the sign-off command installed on the build
machine, besides ngspice with its d_cosim Icarus interface, Icarus Verilog and
the sky130A PDK under `$PDK_ROOT`, and Python's klayout module for the
layout; `make plots` also needs Python's numpy and
matplotlib (Debian's python3-numpy and python3-matplotlib). signoff runs every bench at the five
corners and judges each figure against the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, so the design is not signed off yet.

## Documents

- doc/design_review.rst: the findings of the plan's review, with the bench
  that covers each.
- doc/design_notes.rst: design and layout failures met on the way, with cause
  and fix, and the drawn core's results.
