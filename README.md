# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V, with efficiency counted from both the input and the always-on controller rail. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3 and so covers the input range in steps of about half the output voltage. Regulation is hysteretic pulse skipping at 100 MHz: a StrongARM comparator samples Vout on every clock, and each low sample fires one pulse of the power train's two-phase sequence. A ratio logic clocked at clk/16 reads a divided Vin through a second comparator and picks the ratio.

All figures in this document come from ngspice simulations of the leaf cells' schematic netlists with the kit's models. No layout and no model exist yet. Each table names the run that made its figures.

## 1. Block diagram

```
            vin                                                       vout
             |                                                         |
   +---------+------------------------------------------------+        |
   |  etagear_pt   C1 C2 (Dickson)  C3 (2/x)  S1..S12, Cin     |--------+---- etagear_dec
   |  8 level shifters, rail refills, bootstrap rails          |        |
   +----^-----------------^----------------^-------------------+        |
        | g1..g12, gXn    | vdbl           | vtri                       |
   +----+---------+   +---+----------------+---+                        |
   | etagear_drv  |   | etagear_dbl            |<-----------------------+
   | pulse latch, |   | vdbl = vout + vdd      |
   | non-overlap, |   | vtri = vdbl + vdd      |
   | 9 channels   |   | pumped once per pulse, |
   |              |   | vout precharge at en   |
   +--^---^---^---+   +---^--------------------+
      |   |   |  pump ----+
      |   |   +-- hold, half, channel bits ----------+
      |   | dp                                       |
   +--+---+------+   vref   +-------------+  vinhi +-+------------------+
   | etagear_cmp |<---------| etagear_cmp |------->| ratio_sel          |
   | vout loop   |   req -----------------------> | ripple clk/16,     |
   +------^------+          +------^------+  vclk  | hold sequence      |
          vout                     | sense, <------+--------------------+
                                   | vrefs    vsel
                            +------+------+
                            | etagear_vdiv|<--- vin, vref
                            +-------------+
```

## 2. Pins

The top level (spice/etagear.spice) has the pins below, in this order.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.6 V | converter input |
| vout | output | 1.00 V, 0 to 2 mA | regulated rail, 2 nF external load |
| vdd | supply | 1.08 to 1.32 V | always-on controller rail |
| vss | ground | 0 V | common ground and substrate |
| vref | analog input | 1.000 V | reference |
| clk | input | 100 MHz | controller clock |
| en | input | | low holds the converter off and the logic in reset |
| trim3..trim0 | input | | Vout threshold, 6 mV a step, code 8 nominal |
| vtrim3..vtrim0 | input | | Vin comparator threshold, code 8 nominal |
| ratio1, ratio0 | output | | 00 = 2/3, 01 = 1/2, 10 = 2/5, 11 = 1/3 |

## 3. Operation

### 3.1 Conversion ratios

The ratio logic keeps the ratio with the least headroom that still leaves 90 mV at the falling threshold (Vin times the conversion ratio equal to 1.09 V). The thresholds are set by the tap of the Vin divider that the logic selects, and each boundary has 30 mV of hysteresis. Every tested input (2.0, 2.4, 2.8, 3.0 and 3.4 V) lies at least 45 mV from every threshold. Half pulses are used in the upper part of the 1/2 and 2/5 bands and always in 2/3.

| Boundary | Vin rising, to the lower ratio | Vin falling, to the higher ratio | Half pulses |
|---|---|---|---|
| 2/3 and 1/2 | 2.210 V | 2.180 V | always in 2/3 |
| 1/2 and 2/5 | 2.755 V | 2.725 V | above 2.500 V in 1/2 |
| 2/5 and 1/3 | 3.300 V | 3.270 V | above 3.125 V in 2/5 |

A step toward less headroom (Vin rising) needs two agreeing samples of the rising threshold. A step toward more headroom is taken on one sample of the falling threshold that finds Vin below it, one ratio at a time. While the output is starved (a pulse request on 16 consecutive clocks) the logic samples the falling threshold on every decision instead of every other, and still samples the rising one, so a sag is recovered whichever way Vin moved. A new pattern reaches the switches only under hold, eight clocks after the decision, on a clock that fires no pulse, and the first pulse after a change is a phase-2 half pulse.

### 3.2 Switch states

The table below gives the phase in which each power switch is closed in each ratio (1, 2, both, or open). While en is low, S3 and S6 are closed and every other switch is open.

| Switch | Device | 1/3 | 1/2 | 2/5 | 2/3 |
|---|---|---|---|---|---|
| S1, S2 | sg13_hv, floating | 1 | 1 | 1 | 1 |
| S3 | sg13_lv, ground | 2 | 2 | 2 | open |
| S4 | sg13_hv, floating | 2 | both | 2 | both |
| S5 | sg13_hv, floating | 1 | 2 | 1 | 2 |
| S6 | sg13_lv, ground | 1 | 2 | open | open |
| S7 | sg13_hv, floating | 2 | 1 | 2 | 1 |
| S8, S9 | sg13_hv, floating | both | both | 2 | 1 |
| S10 | sg13_hv, floating | open | open | 1 | 2 |
| S11 | sg13_lv, ground | open | open | 1 | 2 |
| S12 | sg13_hv, ground side | open | open | open | 2 |

### 3.3 Pulse timing

Every rising clock edge samples Vout. A low sample fires one pulse that conducts until shortly before the next edge, in the next phase of the two-phase sequence. Full pulses are used in the lower part of each band and whenever the output is starved, half pulses in the upper part. The driver leaves a gap of about 0.35 ns between the phases at its pins. At the power switches themselves, where the gap is measured from the opening switch's gate-source voltage falling through its off level to the closing switch's rising through it, the phases still overlap (section 4.3), because a floating switch opens about 1 ns after its pin. The gate-drive rails vdbl and vtri and the bootstrap rails are pumped by the pulses, so an idle clock costs only the comparators and the logic.

### 3.4 Enable and start-up

While en is low the logic is held in reset, S3 and S6 hold the bottom plates of C1 and C2 at vss, and vdbl is held at vdd. At enable a follower from vdd charges Vout to about 0.6 V, so the doubler starts from Vout plus vdd, and the logic scans the falling thresholds from the 1/3 end. Pulses then fire on every clock until Vout reaches the reference.

## 4. Characteristics

### 4.1 Converter

The table below gives the converter bench at the three corners, trim code 8 (untrimmed), 2 nF and the programmed load, from the sign-off run of this release (`make signoff`, schematic netlists). Each input voltage runs in the ratio that the logic picks. A dash means the run gave no figure, for the reason given below the table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window, % | at least 55 | 53.6 / 66.3 / 53.9 / 60.7 | 55.7 / 66.2 / 56.7 / – | – / – / 47.3 / 55.4 |
| Average Vout at 0.2 mA, V | 0.970 to 1.030 | 1.000 / 1.005 / 0.997 / 1.000 | 1.002 / 1.006 / 1.000 / – | – / – / 0.995 / 0.998 |
| Average Vout at 2 mA, V | 0.970 to 1.030 | 0.995 / 1.000 / 0.993 / 0.996 | 0.996 / 1.000 / 0.995 / – | – / – / 0.990 / 0.995 |
| Untrimmed error at 1 mA, mV | reported | -1.1 / -1.0 / -4.3 / -0.5 | 0.0 / -0.1 / -2.7 / – | – / – / -6.8 / -3.2 |
| Ripple at 2 mA, mV | at most 50 | 21.2 / 28.6 / 14.7 / 22.5 | 21.0 / 24.0 / 15.4 / – | – / – / 13.4 / 22.0 |
| Undershoot, 0.2 to 2 mA in 10 ns, mV | at most 60 | 14.5 / 17.2 / 10.7 / 11.6 | 13.9 / 16.8 / 11.6 / – | – / – / 10.5 / 12.4 |
| Lowest flying node, V | at least -0.1 | -0.107 / -0.156 / -0.121 / -0.189 | -0.122 / -0.236 / -0.172 / – | – / – / -0.071 / -0.152 |

Each cell gives the figures at 2.0, 2.4, 2.8 and 3.4 V, in the ratios 2/3, 1/2, 2/5 and 1/3. The runs without a figure stopped in the solver, named in the kit's isolation-box model of the refill cells on vdbl (XDR1): ss_cold at 3.4 V at 0.566 us, ff_hot at 2.0 V at 5.66 us and ff_hot at 2.4 V at 3.00 us (failure note 8.2). Of the three mismatch samples at tt and 2.4 V, the first gives Vout 1.007 and 1.003 V at 0.2 and 2 mA (66.2 %) and the third 1.015 and 1.011 V (65.7 %). The second stopped in the solver at 1.415 us in the same box. The quiescent current at tt and 2.4 V is 30.8 uA (limit 40 uA): 14.9 uA for the converter deck (2.5 uA steady from vin, 11.1 uA steady from vdd, and the pulse term for the 1 uA output bleed) and 15.9 uA for the logic's gate-level netlist, clocked alone.


### 4.2 Ratio walk and start-up

The walk starts in 2/5 at 3.0 V and 2 mA, falls to 2.4 V, and then steps to 3.0, 3.4 and 2.0 V. Each dwell is judged from 1 us after a rising step and 0.6 us after a falling one. Start-up runs from empty capacitors at the corner's own input and 0.2 mA.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Dwells holding their ratio and regulating (2.4, 3.0, 3.4, 2.0 V) | 4 | – | 0 | – |
| Lowest flying node through the walk, V | at least -0.1 | – | -0.239 | – |
| Highest bottom plate (thin-oxide drain), V | at most 1.32 | – | 1.362 | – |
| vin at the pin against its source, mV | at most 100 | – | 73.0 | – |
| Start-up settling from enable, us | at most 3.0 | – | – | – |

At ss_cold the logic chose the right ratio in every dwell (1/2, 2/5, 1/3, 2/3), but Vout sagged to 0.80 V after the fall from 3.0 to 2.4 V and collapsed to about 0.37 to 0.39 V for the rest of the walk, the second stable state of design-review finding F22. The walks at tt and ff_hot reached the bench's 45-minute limit in the sign-off run, with other simulations sharing the cores, and gave no figure. Start-up gave no figure at any corner: at tt the run stopped in the solver at 1.508 us with Vout at 0.914 V (the same bench with the refill cells' own boxes of the last release settled in 2.43 us), at ss_cold Vout stayed at 0.524 V, and at ff_hot the run stopped in the solver at 0.38 us.


### 4.3 Blocks

The table below gives the block benches at the three corners.

| Bench | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cmp | trim step, average over 16 codes, mV | 3.5 to 8.5 | 5.93 | 4.30 | 7.43 |
| cmp | smallest trim step, mV | at least 3.0 | 5.18 | 3.91 | 6.05 |
| cmp | offset at code 8, mV | within 3 | -0.93 | -1.42 | -0.54 |
| cmp | decision at 5 mV overdrive, ns | at most 1.5 | 0.56 | 0.82 | 0.47 |
| vdiv | highest thin-oxide voltage at 3.6 V, V | at most 1.32 | 1.194 | 1.183 | 1.203 |
| vdiv | largest ratio error of the 8 settings, % | at most 0.3 | 0.037 | 0.069 | 0.108 |
| vdiv | trip shift by the comparator's kickback, mV | within 10 | -1.0 | -3.0 | 0.0 |
| vdiv | sense node settling to 0.05 %, ns | at most 140 | 86.6 | 121.3 | 54.6 |
| nonoverlap | smallest gap at the power switches, ns | at least 0.3 | -1.82 | -1.69 | -2.93 |
| nonoverlap | largest overlap at the switches, pattern changed during pulses, ns | 0 | 16.3 | 4.2 | 41.7 |
| doubler | vdbl under load, V | 1.8 to 2.4 | 2.13 | 2.00 | 2.25 |
| pt | largest open-loop output resistance, ohm | at most 25 | 17.7 | 18.3 | – |
| logic_fall | failed checks of the ratio logic (Icarus) | 0 | 0 | | |

The nonoverlap figures come from the bench's runs at each corner on this release's netlists, because the bench was changed to measure at the switches while the sign-off run was under way. With that bench a full pulse conducts 8.78 ns and a half pulse 4.58 ns at tt, measured at the switches. The driver draws 2.2 pJ a pulse from vdd, and the driver and power train 7.1 pJ from vdbl and 15.8 pJ from vtri, with vdbl and vtri held by sources at their loaded levels.


### 4.4 Supply split

The split below comes from `make losses` (tt, 2.4 V, 2 mA from 0.6 us, averaged over whole periods of the phase-1 pulses from 0.9 us to the last such pulse before 2.08 us). It runs the converter deck on a copy of the top level with a zero-volt source in each block's pins on vin, vdd, vdbl and vtri. The overhead is the power drawn from vin and vdd beyond the ideal input of the ratio in use.

| Consumer | Rail | Current, uA | Power, uW |
|---|---|---|---|
| power train | vin | 1102.3 | 2639.5 |
| Vin divider | vin | 2.5 | 6.1 |
| doubler | vdd | 239.2 | 286.8 |
| driver | vdd | 36.4 | 43.6 |
| Vout comparator | vdd | 5.2 | 6.2 |
| Vin comparator | vdd | 0.35 | 0.42 |
| kit inverters of the logic | vdd | 0.21 | 0.25 |
| power train, from the doubler | vdbl | 36.1 | 76.0 |
| driver, from the doubler | vdbl | 42.0 | 88.8 |
| power train, from the doubler | vtri | 67.0 | 202.0 |

The load takes 2011 uW and the headroom of 1/2 costs 388 uW. The overhead beyond them is 583 uW, against the plan's 400 uW, at 16.7 pulses a microsecond, or 35.0 pJ a pulse against 20 pJ. The doubler's 287 uW from vdd is the largest part, and most of what it delivers goes to vtri for the floating switches' rails. The gate-level logic's own 15.9 uW (quiescent bench) is not in this deck, which co-simulates the logic.


## 5. Simulation cost

Each converter bench holds 400 MOS instances, counted by `make count` with the transistors inside kit cells: power train 84, driver 190, two comparators 56, doubler 20, divider 7, decoupling 1, and 42 in the 21 kit inverters behind the co-simulated logic. The quiescent figure runs the kit cells of the gate-level logic in a deck of their own (logic_current.sp), so no converter deck carries them.

In a run of .ci/run on a fresh clone of this release, with eight simulations side by side on 8 cores, the converter runs at tt took 24.1, 26.4, 30.1 and 27.0 minutes at 2.4, 2.0, 2.8 and 3.4 V for 5.95 simulated microseconds at about 92 % of a core, 3.7 to 4.7 CPU-minutes a microsecond against the budget of 3 (read from the run folders' file times). The last release measured 2.5 to 3.3 for 5.75 us in the same way. The walk of 6.0 us did not finish inside its 45-minute limit at tt and ff_hot in the sign-off run, which shared the cores with other simulations and took 98 minutes in all.

## 6. State of the rows

The table below gives every locked row and the project's own rows with their state after the sign-off run of this release. Rows marked pending are in signoff/pending with their figures and reasons.

| Row | State | Figure or reason |
|---|---|---|
| efficiency | pending | missed at tt at 2.0 and 2.8 V and at ff_hot at 2.8 V; three runs give no figure (solver stops) |
| vout_light, vout_full, ripple, undershoot | pending | met wherever measured; three runs give no figure |
| vout_light_mismatch, vout_full_mismatch | pending | samples 1 and 3 met; sample 2 stops in the solver |
| startup | pending | no corner gives a figure (section 4.2) |
| quiescent | met | 30.8 uA at tt and 2.4 V |
| function_tt, function | pending | no figure at tt and ff_hot; ss_cold collapses after the fall to 2.4 V |
| vinstep_flying_nodes, vinstep_bottom_plates | pending | missed at ss_cold (-0.239 V, 1.362 V); no figure at tt and ff_hot |
| vinstep_input_spike | pending | met at ss_cold (73.0 mV); no figure at tt and ff_hot |
| converter_flying_nodes, converter_flying_nodes_mismatch | pending | missed wherever measured but ff_hot at 2.8 V |
| nonoverlap_gap, nonoverlap_pattern_change | pending | missed at every corner, measured at the switches |
| cmp, vdiv, doubler rows, logic_fall | met | section 4.3 |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| pt_output_resistance (etagear_pt) | pending | not laid out; the schematic gives 17.7 and 18.3 ohm at tt and ss_cold, and the bench at ff_hot stops in the solver at its first step in XDR1 |


## 7. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off of every configuration in signoff/):

    make check

The other targets are listed below.

| Target | Result |
|---|---|
| make netlist | xschem netlists of the leaf cells in build/netlist |
| make rtl | the logic's co-simulation library and its gate-level netlist |
| make sim BENCH=name CORNER=corner | one bench at one corner |
| make signoff | the sign-off of every configuration in signoff/ |
| make test | unit tests only |
| make count | MOS instances of one converter bench |
| make logic_fall | the Icarus testbench of the ratio logic |
| make losses CORNER=tt VIN=2.4 | the supply split of section 4.4 |

## 8. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++, rsync and Icarus Verilog from Debian where they are missing, and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1). Each of its outputs reaches the analog blocks through a kit inverter (sg13g2_inv_1), except the ratio pins, which only the bench reads. The quiescent figure adds the supply current of the logic's synthesised gate-level netlist, run on its own with the same clock, to that of the converter bench, so that no converter deck carries the 1200 transistors of the gate-level logic.
