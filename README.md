# Yolt

Yolt (Your Own Layout Tiler) generates SKY130 standard cells for a 12-track row (4.08 um high on a 0.46 um site)
from a transistor netlist, and ships the library of such cells. The library is aimed at low-leakage single-phase
sequential logic. Pull-ups are `sky130_fd_pr__pfet_01v8_hvt` and pull-downs `sky130_fd_pr__nfet_01v8`.

## 1. Use

The library is built by one command and tested by another, both from the project root.

| command     | result                                                                               |
|-------------|--------------------------------------------------------------------------------------|
| `make`      | builds `yolt`, then the GDS, `.mag`, LEF, schematic, reference netlist and CDL of each cell under `build/`, extracts each cell with `signoff extract`, characterises it into Liberty and Verilog, draws the stress cells of section 2, and places and routes the library block of section 9 |
| `make test` | runs the unit and integration tests, the template, reference-netlist and `.mag` XOR checks, the build invariants of section 5, and the three sign-off runs of section 2 |

Three more targets are run by hand and never in CI. `make calibrate` runs the calibration study of section 7 and
writes `doc/calibration.md`. `make datasheets` writes the pages of section 6 into `doc/datasheets/`. `make bench`
prints the benchmark of the ngspice driver, the transients and CPU time of each cell and corner, and the width,
routing passes and build time of each library and stress cell (section 4). All three use
`JOBS` workers (default: the number of cores).

`make views` copies the generated views from `build/views/` into the committed tree `views/`. CI does not run it,
because the `rebuilt` check of sign-off compares the two.

## 2. Sign-off

The project is judged by the machine's `signoff` command. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is a row of `signoff/pending`, the list of what is not built
or not met yet, which CI prints in full. `signoff/yolt.limits.toml` holds the locked part of the specification and
is included by `signoff/yolt.toml`.

The library is signed off twice by `make test`. The whole run judges the GDS files and reports into
`build/signoff/yolt-gds/`. A second run judges the `.mag` views as layouts, with the cell checks only, and reports
into `build/signoff/yolt-mag/`.

```
signoff run signoff/yolt.toml
signoff run signoff/yolt.toml -D view=mag -D 'layout=build/views/mag/{cell}.mag' --only drc,abutment,lvs,lef,pex,original
```

The whole run also judges the timing and power views. `logic`, `liberty` and `arcs` read the Liberty file of each
locked corner, named by the `[[corner]]` entries of `signoff/yolt.toml`, and the Verilog models of
`build/views/verilog/`. `rebuilt` holds each committed view under `views/` to its built copy under `build/views/`,
with one entry for each kind (LEF, `.mag`, schematic, CDL, the Liberty of each corner, and Verilog).

The second run ends in SIGNOFF PARTIAL when its checks pass, and in SIGNOFF FAIL with exit 1 when one fails.
`scripts/mag-xor` also holds each `.mag` to its GDS. Magic reads the `.mag` and writes GDS, and a KLayout XOR with
`build/gds/` must be empty on every layer and datatype, with the pin and label texts equal in string and position.
The port numbers of each `.mag` must also follow the port order of its reference netlist. Magic 8.3.629 warns that
each `MASKHINTS_` property has a number of values not divisible by four, also for the files that Magic saves
itself. The hints are read in full, as the empty XOR on the implant layers shows.

A third run signs off the layout generator on stress cells, which are not library cells. Their sources in
`tests/cases/layout/` draw what the library cells do not yet need: fingers as wide as the rows, fingers of unequal
width on a shared contact, uneven folds, a tapered series stack, folds of up to five fingers beside a single finger,
channels of 0.25, 0.5 and 1.0 um, a gate tied to VPWR, an aoi21 and an oai22, and split columns in a clocked
inverter and a transmission gate. The sequential shapes are drawn as well: a positive-edge TSPC flip-flop, a static
latch with an input transmission gate and a clocked feedback inverter, a static master-slave flip-flop of two such
latches, an xnor2 as an OAI21 of A, B and their NAND, a pulse generator, and long-channel variants of the latch
keeper (L = 0.5 um) and of the TSPC (L = 0.18 um). Two show the least pitch beside gate pads: a latch whose storage
node joins a clocked input inverter and a clocked feedback inverter, and a transmission gate whose split column
shares its input contact with an inverter. Two more load the router: four nets that cross the columns
between a five-input NAND and a four-input NOR, and a net that closes a loop of three series devices in each row and
so has contacts at both ends of both rows. `make` builds them into `build/stress/`, and `signoff/stress.toml`,
which takes each source as its schematic, runs the drawn checks on them. A failing check makes the run SIGNOFF
FAIL. The widths of the sequential and router cases are listed below, as `yolt cell --report` printed them at
the least pitch. The master-slave flip-flop routes only with one more site, after 47 routings.

| stress cell | devices | sites |
|---|---|---|
| `yolt__stress_tspc` | 11 | 9 |
| `yolt__stress_tspc_long` | 11 | 10 |
| `yolt__stress_latch` | 12 | 9 |
| `yolt__stress_latch_long_keeper` | 12 | 12 |
| `yolt__stress_storage_node` | 14 | 11 |
| `yolt__stress_inverter_tgate` | 6 | 5 |
| `yolt__stress_master_slave` | 22 | 18 |
| `yolt__stress_xnor2` | 10 | 7 |
| `yolt__stress_pulse` | 12 | 9 |
| `yolt__stress_crossing` | 18 | 10 |
| `yolt__stress_both_ends` | 8 | 6 |

```
signoff run signoff/stress.toml --only drc,abutment,lvs,lef,pex
```

The bench `benches/calibration.sp` prints the switching threshold of the reference inverter of section 7 as
`vsp_v`, which the locked row `calibration_vsp` reads at both corners and at -40, 27 and 125 C. The row is printed
and gates nothing. signoff requires each bench to use a library cell, so the deck also sweeps yolt__inv_1 and prints
its threshold as `inv_1_vsp_v`.

Four faults are planted. Three show that LVS sees the bugs of the schematic emitter and of the ordering step, and
one that the kept-edge rows of section 3 see a flip-flop whose Q pulses at a clock edge that keeps it. Each is a
patch in `tests/faults/` that signoff applies to a copy of the project, and a `[[fault]]` entry of
`signoff/yolt.toml` whose build remakes the views of one cell. They are listed below.

| patch | change | build | must fail |
|---|---|---|---|
| `pfet_body_to_vss.patch` | the emitter wires the first pfet's body to VGND | inv_1's reference netlist | `lvs:yolt__inv_1` |
| `pullup_not_hvt.patch` | the emitter writes the first pull-up as `pfet_01v8` | inv_1's reference netlist | `lvs:yolt__inv_1` |
| `euler_pullup_reversed.patch` | the p fingers are mirrored across the columns after ordering, each column keeping its gate net | nor2_1's layout | `lvs:yolt__nor2_1` |
| `tspcff_output_ungated.patch` | tspcff_1's source loses XN6, so that its output stack is gated by CLK and `precharged` alone | tspcff_1's layout and reference netlist | `spec:tspcff_1_kept_edge_crossings_pairs` |

The mirrored fingers are each turned end for end, so the diffusion still shares its contacts, the build
completes with no extra break, and the fault shows in LVS alone. It is judged on nor2_1, whose pull-up is A over B
in series: mirrored, B stands next to VPWR and A next to Y. The same mirror on nand2_1's pull-up, two devices in
parallel between Y and VPWR, leaves each gate between the same two nets, so the circuit is unchanged and LVS
cannot see it.

| patch                    | change                                                    |
|--------------------------|-----------------------------------------------------------|
| `pfet_body_to_vss.patch` | the body of the first pfet is wired to VGND                |
| `pullup_not_hvt.patch`   | the first pull-up is written as `sky130_fd_pr__pfet_01v8`  |

## 3. Cells

The cells built so far are listed below. Each is generated from `cells/NAME.sp`.

| cell           | function                                  | sites |
|----------------|-------------------------------------------|-------|
| `yolt__inv_1`  | Y = !A                                    | 3     |
| `yolt__inv_4`  | Y = !A, drive 4 (pfet 4.0 um in four fingers, nfet 2.6 um in three) | 5 |
| `yolt__buf_2`  | X = A, in two stages (inner net `mid`)    | 4     |
| `yolt__conb_1` | HI = 1 and LO = 0                         | 3     |
| `yolt__nor2_1` | Y = !(A \| B)                              | 3     |
| `yolt__nand2_1` | Y = !(A & B)                             | 3     |
| `yolt__tspcff_1` | Q = D at the rising edge of CLK, true single-phase clocking, no set or reset | 9 |
| `yolt__tap_1`  | ties the n-well to VPWR and the substrate to VGND | 1 |
| `yolt__fill_1` | filler                                    | 1     |
| `yolt__fill_2` | filler                                    | 2     |

Each cell has a datasheet in `doc/datasheets/` beside the nearest cell of sky130_fd_sc_hd (section 6).

Every cell is as many sites wide as its sky130_fd_sc_hd counterpart, with the gate columns at the least pitch of
section 4. The width that each cell needs, from the left edge to the margin past its last contact, is listed below
beside its sites.

| cell | gates | width needed (um) | sites | kit cell's sites |
|---|---|---|---|---|
| inv_1 | 1 | 0.94 | 3 | 3 |
| nand2_1, nor2_1, conb_1 | 2 | 1.36 | 3 | 3 |
| buf_2 | 3 | 1.835 | 4 | 4 |
| inv_4 | 4 | 2.255 | 5 | 5 |
| tspcff_1 | 7 | 4.035 | 9 | 16 (dfxtp_1) |

buf_2 has 5 nm to spare: its first stage's fingers (0.64 and 0.42 um) share a VPWR and a VGND contact with the
second stage's taller ones (1.0 and 0.65 um), so that junction takes the notched pitch of 0.475 um. inv_1 needs only
0.94 um, but two sites (0.92 um) leave no room for diff/tap.3 at both edges. A filler is as many sites wide as the number that its name ends in. conb_1 holds HI and LO through transistors only. A pfet
pulls HI up with its gate on LO, an nfet pulls LO down with its gate on HI, and a diode-connected pfet on HI and
nfet on LO leave the circuit one stable state from any power-up state. No gate of conb_1 is tied to a rail.

### tspcff_1

`yolt__tspcff_1` is a positive-edge D flip-flop in true single-phase clocking (TSPC), compared with
sky130_fd_sc_hd__dfxtp_1. Its four stages are listed below. Q is driven by a static inverter and never by a dynamic
node, and the probe line of the source labels every inner net so that benches can reach it.

| stage | devices | inner nets | CLK low | CLK high |
|---|---|---|---|---|
| input | XP1, XP2, XN1 | input_up, sampled | `sampled` follows the inverse of D | `sampled` keeps its level and can only be pulled low |
| precharged | XP3, XN2, XN3 | precharged, evaluate_down | `precharged` is pulled to VPWR | `precharged` is discharged where `sampled` is high |
| output | XP4, XN4, XN6, XN5 | output_bar, output_clocked, output_down | `output_bar` keeps its level | `output_bar` takes the inverse of `precharged`, and its pull-down conducts only while D is high |
| inverter | XPO, XNO | | Q is the inverse of `output_bar` | the same |

The pull-down of the output stage is XN4 (CLK), XN6 (D) and XN5 (`precharged`) in series. At a rising clock edge
`precharged` falls only once XN2 and XN3 overcome XP3, and with a slow clock edge XP3 conducts for most of the
ramp. A stack of XN4 and XN5 alone then discharges `output_bar` at an edge that keeps Q at 0 until `precharged`
has fallen. XN6 keeps the stack off at such an edge, because D is 0 there from the setup time to the hold time,
whatever the clock slew. The cost is a third series device on the rise of Q, 1.1 fF more on D and a positive hold
time for D falling (the Liberty's hold_rising tables).

The sizes were chosen by `make sizing` (`scripts/tspcff-sizing`), which builds each candidate of
`benches/study/tspcff_1.candidates`, extracts it with R and C, and simulates it beside dfxtp_1 in one ngspice
session per corner and clock slew. The chosen sizes (candidate `gated`) and their reasons are listed below. Every
length is 0.15 um except that of XP4.

| devices | W (um) | reason |
|---|---|---|
| XP3, XN3, XN4 (gates on CLK) | 0.42 | the width floor, because the charge of the CLK pin is the largest energy term of a cycle |
| XP2 (gate on CLK) | 0.65 | `sampled` runs beside `precharged` across the cell, and when `precharged` falls at a rising edge that stores 0 it pulls the floating `sampled` down. The larger overlap of XP2 with CLK lifts `sampled` at the same edge. At 0.42 um (candidate `lean`, `scripts/tspcff-sizing --only lean` at commit 6f575de) `sampled` parked at 1.618 V at tt and 27 C with the clock parked high, 0.182 V below VPWR and past the retention bound of 0.18 V |
| XN2 | 0.42 | a wider XN2 pulls `sampled` further down when `precharged` falls |
| XP4 (gate on `precharged`) | 0.42, L = 0.2 | with the clock parked high after storing 1 and D driven to 0, XN6 is off and `output_bar` floats low, while the fall of `output_bar` at the edge has coupled the floating `precharged` about 0.3 V below VPWR. XP4 then leaks into `output_bar`, and at L = 0.15 um the leakage of state `CLK&!D&Q` at ss_125C_1v80 was 412 pW (datasheet at 63b86aa), over dfxtp_1's 192 pW, and at 0.2 um it is 151 pW (Liberty at 2a2e1f3) |
| XN5 (gate on `precharged`) | 0.42 | `precharged` is charged again in every cycle while D is 0, and its gate loads it |
| XN6 (gate on D) | 0.42 | it only has to keep the stack off while D is 0 |
| XP1, XN1 | 0.42 | on the D path only |
| XPO, XNO | 1.0, 0.65 | the drive of the kit's inv_1 |

The figures of the study below are from `scripts/tspcff-sizing --only gated -j 3 --retention-corners tt,ss,ff,sf,fs` at
commit 2a2e1f3, at tt_027C_1v80.

| figure | tspcff_1 | dfxtp_1 |
|---|---|---|
| clock to Q at 0.01 ns and 3.5 fF, rise and fall | 161 and 246 ps | 316 and 331 ps |
| clock to Q at 1.5 ns and 181.3 fF, rise and fall | 1883 and 1055 ps | 1965 and 1185 ps |
| clock energy per cycle at 0.122 ns, D held at 0, from the supplies and into CLK | 11.6 and 10.7 fJ | 41.0 and 6.6 fJ |
| clock energy per cycle at 0.122 ns, D held at 1, from the supplies and into CLK | 0.0 and 9.3 fJ | 41.0 and 6.6 fJ |
| energy per cycle with D toggling, D pin included | 38.7 fJ | 88.1 fJ |
| width | 9 sites (4.14 um) | 7.36 um |

At four clock slews from 0.01 to 1.5 ns and four loads from 0.5 to 181.3 fF, clock to Q is at most 0.97 times
dfxtp_1's at tt and 0.96 times at ss, both at 181.3 fF, where the output inverter sets it. The energy drawn from the
supplies with D held at 0 is 0.28 times dfxtp_1's, but the CLK pin takes 3.1 fF against dfxtp_1's 2.0 fF, so with
the energy that the clock driver spends the ratio is 0.47. The cell captures correctly for clock slews up to 12 ns,
the largest tried, at tt and ss, and Q moves at most 7 mV at the edges that keep it over those slews.

The retention part of the study writes the stored value at one rising edge of CLK and parks the clock at a later edge
that keeps Q, and its figures hold only for such a park. At tt and ss, no floating node moved 0.18 V from its rail
within 20 us at -40 and 27 C, nor at ss at 125 C, and at tt and 125 C the first took 16.2 us (`precharged`, with the
clock parked high after storing 1 and D driven to 0). At ff, sf and fs at 125 C a floating node moves 0.18 V within 1.6
to 1.8 us, still well above the specification's 100 ns. Retention is shorter when the rising edge that parks the clock
high is the edge that stores 1 and D falls after it. `output_bar` then falls at the parking edge and couples the
floating `precharged` below VPWR, as the XP4 row above describes. With D at 0, XN6 is off and `output_bar` floats low
while XP4 conducts into it, and it moves several times sooner than in the study's case. At ff and 125 C the stored 1 can
then be lost in less than the 1.6 us given above. The study does not run this case, and no figure for it is given here.
The retention row of the specification is judged by its own bench, which is not built yet.

The width is set by seven gate columns with one diffusion break. VPWR meets four p devices (XP1, XP3, XP4 and XPO),
so the p network cannot run as one strip of diffusion, and the seven columns need 4.035 um of the 4.14 um of nine
sites. In the order that `yolt cell` finds, XN6 shares its column with XP1 and XN4 with XP2, so the input stage's p
devices stand over the output stack, and `sampled` runs from the gate of XN2 on one side of the break to XP2 and XN1
on the other. The input stage keeps the D pfet at VPWR, because with the clocked pfet there `input_up` shares its
charge with `sampled` when D falls while CLK is high (DR-92).

`benches/kept-edges` measures Q at every clock edge that keeps it. It runs one instance of the extracted cell for
each clock slew of the Liberty grid up to CLK's max_transition (0.01 to 1.5 ns), with 0.5 fF on Q, a 10 ns clock and
122 ps edges on D. D moves a quarter period before each rising edge that stores. Before each edge that keeps Q, D
pulses to the other value from the middle of the high phase before it, across the falling edge, and returns a
quarter period before the edge. In every window in which Q must hold (each cycle whose rising edge keeps Q, and each
cycle whose rising edge stores from a quarter period after that edge) the bench reports the largest move of Q from
its level when the window opens and the mid-supply crossings of Q. Four rows of `signoff/yolt.toml` bind these
figures: no crossing and a move of at most 0.18 V in 10 mismatch samples at each of tt_027C_1v80 and ss_125C_1v80,
and the same over the fifteen pairs of `make corners` (tt, ss, ff, sf and fs at -40, 27 and 125 C), which the bench
runs itself from the kit's model sections. The planted fault `tests/faults/tspcff_output_ungated.patch` removes XN6
and must fail the row over the fifteen pairs. The figures below are the largest move of Q at each clock slew, from
`signoff run signoff/yolt.toml` at commit 2a2e1f3, in mV. No sample and no pair crossed mid-supply.

| clock slew (ns) | tt_027C_1v80, 10 samples | ss_125C_1v80, 10 samples |
|---|---|---|
| 0.01 | 84.8 | 85.1 |
| 0.023 | 50.5 | 50.0 |
| 0.053 | 29.9 | 28.5 |
| 0.122 | 18.2 | 16.9 |
| 0.282 | 17.7 | 15.3 |
| 0.651 | 17.7 | 15.4 |
| 1.5 | 17.4 | 15.5 |

Over the fifteen pairs Q moves at most 86.7 mV (sf at 125 C) and `output_bar` at most 0.55 V (fs at 27 C).
`tests/test_kept_edges.py` runs the bench and a deck of its own on the cell before XN6 at ff and 125 C with a 1.5 ns
clock, where both find Q crossing mid-supply in four windows, and compares the moves within 5 % and 10 mV.

`benches/glitch.sp` measures Q, `output_bar` and `precharged` from the level that each holds at every clock edge
that keeps Q, for clock slews of 0.01 and 1.5 ns with 0.5 fF on Q and nominal devices. signoff runs a bench only for
a spec row, so the stretch rows `tspcff_1_glitch_tt` and `tspcff_1_glitch_ss` of `signoff/yolt.toml` carry the
figure `q_worst_v` of each corner to a goal that bounds it at 0.18 V (10 % of the supply). The figures below are
from `signoff run signoff/yolt.toml` at commit 2a2e1f3, in mV.

| node and edge | tt_027C_1v80 | ss_125C_1v80 |
|---|---|---|
| Q, rising edge, Q = 0 | 40.5 | 38.8 |
| Q, falling edge, Q = 0 | 31.5 | 37.4 |
| Q, falling edge, Q = 1 | 67.9 | 70.3 |
| Q, rising edge, Q = 1 | 79.2 | 80.8 |
| `output_bar`, rising edge, Q = 0 | 194 | 199 |
| `output_bar`, other edges | 190 to 243 | 189 to 245 |
| `precharged`, falling and rising edges with Q = 1 | 197 and 237 | 208 and 245 |

The worst figure of Q comes from the fast clock at every edge, and `output_bar` moves at most 0.25 V.
`tests/test_glitch.py` runs a second ngspice deck at a 2 ps step, reads the waveforms with `wrdata` and compares each
figure with the bench's within 5 % and 1 mV.

## 4. Flow

A cell source holds one subcircuit with its ports, four-terminal devices with W and L in um, an optional
`* probe:` line naming inner nets that benches measure, and one `* function: OUTPUT = EXPRESSION` line for each
output, in Liberty's operators (`!`, `&`, `|`, `^`, parentheses, 0 and 1). `* class: tap` or `* class: fill` marks
a cell without devices. Two paths start from the source, and LVS judges between them. The characterisation of
section 6 starts from the layout path's extracted netlist.

| step                  | command                                         | output                                   |
|-----------------------|-------------------------------------------------|------------------------------------------|
| row template          | `yolt template --write` / `--check`             | `template/yolt12t.toml`                  |
| layout                | `yolt cell cells/NAME.sp`                        | `build/gds/`, `build/views/mag/`, `build/views/lef/` |
| site                  | `yolt site`                                     | `build/views/lef/yolt12t_site.lef`       |
| schematic             | `yolt sch cells/NAME.sp`                         | `build/views/sch/yolt__NAME.sch`         |
| reference netlist     | `scripts/xschem-netlist SCH build/xschem`        | `build/xschem/yolt__NAME.spice`          |
| CDL                   | `yolt cdl build/xschem/yolt__NAME.spice`         | `build/views/cdl/yolt__NAME.cdl`         |
| extraction            | `signoff extract signoff/yolt.toml yolt__NAME`   | `build/extracted/yolt__NAME.spice`       |
| characterisation      | `yolt char cells/NAME.sp ...`                    | `build/views/lib/CORNER/yolt12t.lib`, `build/views/verilog/yolt__NAME.v` |

The row template derives the diffusion rows, the n-well edge, the implant edges and the tap distance from the
rules of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, and records each value with the rule it came from.
`yolt template --check` also compares each GDS layer and purpose that `yolt` writes with the kit's Magic
`cifoutput` style, and each LEF pin layer with the `LEFPIN` lines of `sky130A.map`.

The layout generator is a pipeline of steps, each a module of `src/layout/`: fold, order, place, contact, route,
label and check. `src/layout/mod.rs` runs them in that order, the columns, contacts and routing nodes that they
pass on are types of `types.rs` and `grid.rs`, and no step calls a later one. The ordering step ranks its orders by
a width that `mod.rs` hands it from the placement. Each device is folded into fingers no taller than its row. The
ordering step then chooses one gate order for both
networks of each stage, so that neighbouring columns share diffusion (the method of Uehara and van Cleemput,
*Optimal Layout of CMOS Functional Arrays*, IEEE Transactions on Computers, 1981). A stage is a group of devices
joined through drain and source nets other than the rails, to which p and n devices on one gate net are joined as
long as the stage still needs no more than 8 columns. A latch or flip-flop, whose clock reaches p and n devices all
over the cell, is thus split into stages that the search can take. Every distinct order of a stage's gates is
tried, with each finger turned both ways, and a stage joined through diffusion into more than 8 columns is refused
by name. The stages are then joined in every order (at most 8192 joins, so at most 7 stages), with up to 8 best
orders of each. The fewest diffusion breaks win, then the fewest sites, then the least diffusion area on the
contacts of output nets, then the narrowest placement, then the shortest summed span of the nets from their
leftmost to their rightmost contact or gate, then the first order tried, so builds stay byte-identical. Each
finger is turned so that the row has the fewest breaks and, among those, the fewest contacts on output nets,
because an output drain at both ends of a parallel network doubles its junction area and its load: nand2_1's
pull-up fingers face each other across one Y drain with VPWR at both outer ends. The span keeps the nets of a
flip-flop short enough to route. A break is a column
where some row starts a new island of diffusion. A break in one row moves the whole column, so the other row breaks
there too. The placement takes the columns, their gate nets and the orientation of each finger as the ordering step
gives them, and a drawn cell with more breaks than the ordering's minimum fails the build. Fingers of a gate that
has more p than n fingers, or the reverse, stand alone in their row, and the ordering step also tries each pairing
of a lone p finger with a lone n finger of another gate into a split column. A split column's poly is cut between
the rows, and each half runs to its own gate pad, the p half to the pad row near the p row and the n half to the one
near the n row, 0.35 um apart across the cut (poly.2 asks 0.21 um). Because a split column fills both pad rows, its
neighbours stand a pad and poly.2 away from it (0.27 + 0.21 = 0.48 um), still sharing their contacts. At equal
breaks the ordering step takes the set with fewer columns.

Gate columns stand at the least pitch that the rules allow, set for each pair of neighbouring columns, and only the
cell edges and the pins lie on the site grid. A diffusion contact lies licon.11's standard-cell spacing (0.050 um,
which `yolt template` reads from the tech file) from each gate beside it, so two gates of L = 0.15 um with a contact
between them stand 0.15 + 0.17 + 2 x 0.05 = 0.42 um apart. Each pair also keeps poly.2 between the two stripes and
from each gate pad (0.27 um wide) to the other stripe, which at L = 0.15 um asks the same 0.42 um. Gate pads closer
than 0.48 um alternate between the two pad rows. The first contact stands half of diff/tap.3 plus the contact's
half side (0.135 + 0.125 = 0.26 um) from the left edge, and the cell takes as many sites as its last contact and
the same margin need. Where a placement at the least pitch does not route, it is tried again with each contact at
least a routing node (0.23 um) from its gate, as in section 4's order of fallbacks. The values below are
those of `template/yolt12t.toml` and come from the rules named beside them.

| value | n row | p row | rule |
|---|---|---|---|
| diffusion (um) | 0.235 to 1.425 | 2.700 to 3.845 | poly.8 and poly.2 at the rails; licon.14, or licon.9 and psdm.5a, from the gate pads |
| contact rows (half tracks) | 3 to 6 | 18 to 21 | li.3 between a contact's li1 and the gate pad's li1 |
| gate pads (half tracks) | 10 | 14 | licon.8a and poly.2 between neighbouring pads |

Every finger of a row hangs from one edge nearer the gate pads, which the generator chooses so that the fingers
keep the most contacts and then the shortest gates. A contact between fingers of unequal width holds licons only
within the shorter finger, and the taller finger's diffusion is notched poly.4 short of the shorter finger's gate.
The gates of such a junction stand far enough apart for the taller finger to keep poly.7 past its own gate and
poly.4 from its notch to the other gate (0.075 + 0.25 + 0.075 + 0.075 = 0.475 um at L = 0.15 um). inv_4's nfet of
2.6 um folds into fingers of 0.865, 0.865 and 0.87 um, so one of its junctions takes that pitch. The distance from a
gate to its contacts follows its L (licon.11 and poly.7), so channels from 0.15 to 1.0 um are drawn, and a longer L
is refused. `yolt cell` also derives the template's values again from the rules on file, and a missing, garbled or
inconsistent value is refused by its name and rule.

The router connects every net on li1 and met1. Its vertical tracks are taken from the placement: every contact
and gate column, every pin track of the site grid (x = 0.23 + 0.46 i um), and tracks spread evenly in any gap wider
than a routing node (0.23 um). Its rows lie 0.17 um apart. Clearance is measured between the shapes that two nodes
would draw, corner to corner by Euclidean distance, on any spacing of the tracks: li.3 between li1 squares, met1.2
between met1 squares and the met1 pads of vias, and mcon.2 between the cuts and met1.2 between the pads of two
vias, also of one net. Each fixed shape (rails,
contact stacks and gate pads) keeps that clearance from other nets, so a template that brings a contact's li1
within li.3 of a gate pad fails by name. The first pass routes one net at a time, most terminal groups first, with
the routes already laid as walls. Where a net is left unrouted or two nets share clearance, every net is ripped up
and routed again at a growing cost for each node that it shares with another net and a cost that accumulates on
nodes shared in earlier passes (negotiated congestion, as in PathFinder), with the nets left over moved to the front
of the next pass. The passes are bounded by count (40), and a routing is given up after 15 passes in a row that
leave no fewer nets unresolved than the least so far (the library and stress cells resolve within 5 such passes).
Each signal port gets a pin on a li1 node of its net at a track crossing of the site grid where a block router can
drop a via: the via's mcon and its 0.29 by 0.23 um met1 pad (the kit's L1M1_PR) must fit inside the cell, clear of
fixed shapes of other nets and of the net's own vias. Crossings with no other net's met1 or via in reach of that
via come first, then those nearest the middle row. Where the net covers no such crossing, a path runs to the
nearest one, with its last step on li1 so that the pin's li1 meets li.6. The pin then holds that via's room in the
negotiation, so that no other net's met1 comes within met1.2 of its pad and no via within mcon.2 or met1.2.

Where routing fails, the next placements are tried in a fixed order, each bounded by count: the straps to the
rails give up their innermost contacts one at a time, then the next of the ordering step's best orders (up to 8,
all with the fewest breaks) is placed, then each of these is placed one site wider, with the extra room at the
right edge and then split between both edges, and last each is placed with its contacts at least a routing node
from their gates, without and with that site. A strap limit below the most licons of any strapped contact is the
only one that changes what is drawn, so only those are tried. A cell that fails after all of them is refused with
the nets left, or the spacing fault of its last routing, and the number of routings tried.

Before the router returns, the gaps within each net are closed, so that no gap under li.3 or met1.2 opens
between two shapes of one net. Nodes of one net on neighbouring tracks or rows, or within the layer's spacing along
a row or track, are joined by steps, and a pair on different tracks and rows with neither corner in the net gets
a corner path where no other net's clearance forbids it. A diagonal that no corner path can close counts as shared
in the negotiation, so the net is routed again. A via's met1 pad (0.29 by 0.23 um, met1.4 and met1.5 around the
mcon) reaches out to the near edge of each wire of its net in its row that comes within met1.2, 15 nm on tracks
0.23 um apart, and no further: a pad drawn out to the wire's centre comes 0.139 um from another net's pad two
tracks and two rows away. Such a piece is taller than the wire that it reaches, so the negotiation measures each
piece as drawn against other nets' met1 wires, pads and pieces. Gaps between two fixed shapes of one net are left as the shapes draw them, because the
template puts no two such shapes on neighbouring tracks or rows. Last, the check step measures the
drawn li1, met1 and mcon shapes of different nets against li.3 and met1.2, and every two mcons against mcon.2. A
routing whose drawing fails is set aside like an unrouted one and the next is tried, and the last failure is
named if none passes. `yolt cell --report` prints each cell's width, the routing
passes and routings used and the build time.

Port names are those of the kit's cells, and a port outside the table below is refused. The direction of each
port in the schematic, CDL and LEF is taken from this table, not from the devices the port touches, so an input
into a transmission gate stays an input.

| port                     | direction | use    |
|--------------------------|-----------|--------|
| VPWR, VPB                | inout     | power  |
| VGND, VNB                | inout     | ground |
| A, B, D, CLK, GATE       | input     | signal |
| Y, X, Q, P, HI, LO       | output    | signal |

W, L, nf and m are read as ngspice reads them in every netlist that `yolt` reads: a number with an optional
exponent and scale suffix (`meg`, `k`, `m`, `u`, `n`, `p`, `f` and the others of ngspice). The kit's models set
`.option scale=1.0u`, so a length is a plain number of micrometres, and `W=1u` (a picometre to ngspice) is refused
with the value it reads as. A parameter given twice, also on a `+` continuation line, is refused. An inner net whose
name looks like one that xschem or Magic gives an unnamed net (`net1`, `#net2`, `a#0`) is refused by the source
reader, because the net-name invariant of section 5 could not tell it from an automatic one.

`yolt check-netlist` holds each reference netlist to its source: the subcircuit name, the ports in order, the
directions of one `*.PININFO` line, each device with its terminals, model, W and L, and nothing but `.end` after
`.ends`. `yolt cdl` reads the same logical lines and refuses the same faults. In the LEF the li1 and met1 of each
pin are written as their union in disjoint rectangles. Each mcon is written as drawn, one RECT per cut, in the PORT
of the pin whose net it joins (VPWR and VGND for the cuts of the rail straps) or under OBS on an inner net, so that
a router keeps mcon.2 to the cuts of the cell. `tests/test_lef_cuts.py` holds the mcons of each built LEF to those
of its GDS, cut for cut. ANTENNADIFFAREA is the drawn source and drain area of the pin's
net, with a contact shared by two fingers counted once. The first line of a LEF or CDL file names its source by
file name only, so the folder it was read from does not change the bytes.

## 5. Build invariants

`make test` checks the invariants below on every build.

| invariant                      | command                   | what is read |
|--------------------------------|---------------------------|--------------|
| byte-identical builds          | `yolt same-files A B`     | two runs of `yolt cell` on every cell into `build/repeat/first` and `build/repeat/second`, GDS, `.mag` and LEF compared byte for byte |
| pin names keep their case      | `yolt invariants`         | the ports of the source against the schematic, reference netlist, CDL, LEF, Verilog (both branches of `USE_POWER_PINS`), the pins and pg_pins of each corner's Liberty, and the pin labels of the GDS |
| no automatic net names         | `yolt invariants`         | every node of `build/xschem/*.spice` and `build/extracted/*.spice` is a source net, or in an extracted netlist a `NET__` piece of one |
| folding keeps W                | `yolt invariants`         | each extracted device at its total W, which the kit's models read as the sum over `nf` fingers, summed per group of source devices with the same terminals, model and L, in nm (a parameter given twice, or an `m` other than 1, is refused by name) |
| width floors                   | `yolt invariants`         | nfets at 0.36 um or more and pfets at 0.42 um or more per finger (W / nf) in the reference and extracted netlists, with areaid.standardc over the cell |
| shapes stay inside the cell    | `yolt invariants`         | every shape and text of the GDS inside the prBoundary, except the overhang that the row template allows: the n-well by `nwell_overhang` at the left, right and top, met1 and its pin by half of `rail_width` at the top and bottom, li1, its pin and the well pins by half of `li_width` at the top and bottom, mcon by half of `mcon_width` at the top and bottom, nsdm by `implant_overhang` at the bottom and psdm by `implant_overhang` at the top |
| GDS units                      | `yolt invariants`         | the UNITS record of each GDS at 0.001 user units and 1e-9 m per database unit, within a relative 1e-9 |
| no more breaks than the minimum | `yolt invariants`        | each cell with transistors built again in memory, its drawn diffusion breaks against the minimum of its ordering step |
| probed nets are labelled       | `yolt invariants --bench` | each `INSTANCE.NET` of a Yolt cell that a deck in `benches/` names, directly or through the deck's own subcircuits (`XTOP.XCELL.NET`), other than a port, has a li1 text in the cell's GDS, and a path through an instance that the deck does not define is a failure |

The finger rule was settled with `tests/cases/invariants/fingers.sp`, in which `w=2 nf=2` carries twice the
drain current of `w=1 nf=1` and `w=1 nf=2` about the same (pfet 297.36, 148.68 and 152.50 uA at tt). Node 0 is
accepted only on signoff's `Rfloat` and `Rsubstrate` ties. A finding whose key
(`brief:invariants:CHECK:CELL`) is a row of `signoff/pending` is printed as open and does not fail, and a row under
which nothing fails is itself a failure. The extracted netlist of fill_1 is open in this way, because signoff
names its wells `vpb_` and `vnb_`. The only deck in `benches/`, the calibration bench, probes no inner
net, so in the build the probe check reads that deck and finds nothing to check. Its cases are the decks of
`tests/cases/benches/`. The networks of `tests/cases/order/` carry their minimum, counted by hand, on a
`* minimum:` line, and a unit test holds the ordering step to each of them.

## 6. Characterisation and datasheets

`yolt char` characterises each cell on the netlist that `signoff extract` writes into `build/extracted/`, which is
the netlist that signoff's `arcs` check simulates. Cells with transistors are extracted with R and C, and tap_1 and
fill_1 with C only. One ngspice session of section 7 is started for each cell and corner, and every point is set by
`alter` on the input source and the load. The corners are the `[[corner]]` entries of `signoff/yolt.limits.toml`
(tt_027C_1v80 and ss_125C_1v80), and `--corners` picks some of them. The method is summarised below.

| item               | method                                                                          |
|--------------------|---------------------------------------------------------------------------------|
| thresholds         | delay at 50 % of the supply, slew from 20 to 80 %, both stated in the Liberty header |
| input waveform     | a straight ramp whose 20 to 80 % time is the slew, so the whole ramp lasts slew / 0.6 |
| grid               | 7 slews from 0.01 to 1.5 ns by 7 loads from 0.5 to 181.3 fF, geometric as in sky130_fd_sc_hd, with the loads scaled by the drive in the cell's name (`_2`, `_4`). The tables of such a cell carry their own `index_1` and `index_2`, which override those of the library's template as in sky130_fd_sc_hd |
| transient          | the input rises and then falls, and the window between the edges doubles (at most six times) until the output is within 0.5 % of its rail |
| side states        | every state of the other inputs under which the pin reaches the output; each entry comes from the slowest |
| internal energy    | energy from VPWR and VPB over the edge, less the leakage at the window's end, plus the charge the load still lacks, less half the load's C V^2 on each edge, as the kit splits it |
| pin capacitance    | input charge over swing, the mean over the points and side states, for each direction |
| leakage            | every input state at its operating point with gmin 1e-15, as power from every source, with `when` naming each input. Each output must be within 0.5 % of the rail that its function gives. A figure within 1 fW of zero, where the supply currents are rounded, is written as 0. `cell_leakage_power` is the mean |
| cells without inputs | output pins with `function : "1"` or `"0"`, no timing arc, and the leakage of the one state (conb_1) |
| tap_1, fill_1      | area and pg_pins only, with `dont_use` and `dont_touch`                          |

The Verilog model of each cell assigns the function of its source. The supplies are ports inside
`` `ifdef USE_POWER_PINS `` and `supply1` or `supply0` nets otherwise. Its `specify` delays are read back from the
typical Liberty file at the third slew and the third load of the grid (0.053 ns, 3.5 fF). A cell without inputs
assigns its constants and has no `specify` block.

Cells with a storage line (`* storage: ff IQ IQ_N next_state D clocked_on CLK`) are characterised as flip-flops
that store on the rising edge of their clock. The Liberty cell holds an `ff` group with the names of the storage
line, CLK carries `clock : true`, and the function of Q is the state (`"IQ"`). The method is summarised below.

| item | method |
|------|--------|
| clock to Q | `rising_edge` tables of Q on CLK, clock slew by load on the library's grid, with D set up long before each edge. Clock slews are simulated in rising order, and the first one at which Q fails to store at the least load ends the index and sets the `max_transition` of CLK. A failure at any other point fails the run |
| setup and hold | `setup_rising` and `hold_rising` tables of D, by data slew (0.01, 0.122 and 1.5 ns) and clock slew (the first, middle and last that work), at the least load. Each figure is the least margin at which Q stores with a clock-to-Q delay at most 10 % above the table's value at that clock slew, found by bisection to 0.1 ps. A search starts from its neighbour in the table and doubles its step until a failing and a passing margin bracket the answer, and a search that takes more than 40 simulations fails the run by name. The four searches of a point share each transient, and each trial follows a clock edge with long margins that stores the opposite value |
| pulse width | `min_pulse_width` of CLK at the clock slews of the constraint tables, found in the same way for the high pulse (`rise_constraint`) and the low pulse (`fall_constraint`), each test against its own clock to Q at a 10 ns pulse, because it moves D in the clock phase before the pulse and a long setup does not. Each is the greater of the widths that store 1 and 0, and no width is below the clock ramp plus 1 ps, at which the pulse just reaches the rail |
| energy | the energy of Q on CLK runs from the clock edge that switches Q to the next edge of D, less a quiet clock fall and half the load's C V^2. CLK has its own energy with D and Q both high and both low (`when : "D&Q"` and `"!D&!Q"`), from cycles in which Q does not switch. The energy of D is taken with CLK low, rising after Q stored 0 and falling after Q stored 1 |
| pin capacitance | charge over swing of CLK in the cycles with Q steady, and of D on its edges |
| leakage | the eight states of CLK, D and Q, each written by a transient with 122 ps edges at gmin 1e-15 and held twice, for 10 us and for 100 us. The power is the lesser mean power of every source over the last fifth of each hold, and a state lost in the longer hold is read from the shorter. The clock edge couples a floating node below ground, and the supplies take current back from it for some microseconds, or for about a hundred where the node lies between two off devices (`output_down` of tspcff_1 with CLK high and D low), while a dynamic node that decays draws more the longer it is held |

The Verilog model of a flip-flop holds the state in a register written on `posedge CLK`, and Q is assigned from
it. Its `specify` block gives the clock-to-Q path at the grid point of the combinational delays, `$setuphold` for
each edge of D and `$width` for each level of CLK, read from the middle of the typical tables (data and clock slew
of 0.122 ns). `$setuphold` is used, as in the kit's models, because only it takes a negative limit, and some setup and hold values of the tables are negative.

`make bench` runs `yolt char` once more into `build/bench/` and prints the transients and CPU seconds of each cell
and corner, against the budget of 250 transients for a combinational cell and 400 for a sequential cell and corner. inv_1 takes 49 transients
at each corner and one more for each window that had to grow. In `make bench JOBS=2` on two cores at commit
5f8c4a0, inv_1 took 58 transients and 9.4 s of ngspice CPU time at tt_027C_1v80, and 62 transients and 9.9 s at
ss_125C_1v80.
In `make -j4 JOBS=4 all` at commit 2a2e1f3, tspcff_1 took 264 transients and 203.0 s of ngspice CPU time at
tt_027C_1v80, and 268 transients and 195.8 s at ss_125C_1v80.

`make datasheets` writes one page for each cell into `doc/datasheets/`, beside the nearest cell of
sky130_fd_sc_hd, named by `DATASHEETS` in the Makefile (tspcff_1 beside `sky130_fd_sc_hd__dfxtp_1`). Both cells of a page are extracted alike by
`signoff extract` with `signoff/datasheet.toml`. A pair in which both cells hold a MOS device is extracted with R and
C, and the kit cell goes into `build/extracted/kit/` beside the library's own netlists. A pair in which either cell
holds none (conb_1, whose kit cell is two poly resistors, tap_1 and the fills) is extracted with C only into
`build/extracted/c/` and `build/extracted/c/kit/`, and the library keeps its R and C netlist of conb_1 in
`build/extracted/`. `yolt extraction` reads the cell's source and the kit's netlist of each pair, and make writes
its choices into `build/datasheets.mk`. `yolt datasheet` counts the wire resistors and MOS devices of both netlists,
refuses a pair that is extracted otherwise, and states the extraction in section 2 of the page. For a cell with
transistors, `yolt datasheet` simulates both cells in one ngspice session per corner, at three points that lie on
neither library's grid, and sets the value interpolated from the kit's Liberty in a third column. The kit ships no
Liberty at 27 C, so that column reads `sky130_fd_sc_hd__tt_025C_1v80.lib` at 25 C, and it is empty at
ss_125C_1v80, where the kit has no file. Each table names the command, corner and commit that made it. The picture
of each layout is drawn from its GDS by `scripts/layout-picture` with KLayout and the kit's `sky130A.lyp`.

The page of a cell without inputs gives its area, wiring capacitance, leakage and power-up in place of arcs. Its kit
cell, sky130_fd_sc_hd__conb_1, ties its outputs to the rails through poly resistors. Both cells are powered up in
one transient per corner: VPWR and VPB rise from 0 V to the supply in 1 ns, every node starts at 0 V, and each
output is loaded with 5 fF. The page gives the time at which HI reaches 90 % of the supply, counted from the start
of the ramp, and the highest level of LO. A second instance of yolt__conb_1 in the same transient starts with its
supplies up, HI at 0 V and LO at the supply, and the page gives the time at which each output comes within 10 % of
the supply from its rail. An output that is not within 10 % of the supply from its rail after 10 ns fails the run.

The page of tspcff_1 sets it beside sky130_fd_sc_hd__dfxtp_1, and each cell is measured on its own instance by the
flip-flop measurements of `yolt char`. It gives setup and hold of D rising and falling at a data and clock slew of
100 ps and a load of 6 fF, clock-to-Q delay and Q slew at the three points, the least CLK pulse high and low, the
capacitance of D (taken with CLK low) and of CLK (taken over cycles that leave Q unchanged), the clock energy per
cycle and the leakage in the eight states of CLK, D and Q. The clock energy per cycle is drawn from VPWR and VPB over
a rising and a falling CLK edge, less leakage, with D held at 0, with D held at 1 and with D toggling, at 0.5 fF and
at 6 fF. With D toggling it is the mean of a cycle in which Q rises and one in which it falls. A row of its own gives
the supply times the charge that CLK takes on its rising edge, which the clock driver spends. The kit's column reads
dfxtp_1's setup_rising, hold_rising, min_pulse_width and rising_edge tables, pin capacitances, internal power and
leakage_power groups. A measurement that does not converge and a cell that does not capture stop the page by name.
`tests/test_flop_datasheet.py` checks the page's energies and clock-to-Q delays with its own ngspice run.

The figures that signoff does not simulate again are compared with a second simulation in
`tests/test_char_figures.py`, which writes its own ngspice decks: a datasheet delay and slew off the grid, the
rise and fall internal energy of one table point, and the leakage of inv_1 in both states against a lone off device
at its operating point. They also compare the buf_2 delays at one table point on its own load axis (122 ps,
50.8 fF) and at one datasheet point, and the power-up time of HI and the highest LO of both tie cells against a
transient started with `uic`. For tspcff_1 they compare the energy of one clock cycle with D toggling at 122 ps and
3.5 fF and the leakage in two states of different Q. In `python3 -m unittest test_char_figures` at commit 2a2e1f3 the
cycle read 47.20 fJ from the Liberty and 46.90 fJ in the second run, `!CLK&!D&Q` 4.253 and 4.192 pW, and `CLK&D&!Q`
7.380 and 7.373 pW. The glitch of tspcff_1 is compared with a second run in
`tests/test_glitch.py` (section 3).

## 7. Calibration and the ngspice driver

`yolt` drives ngspice itself, through `src/char/`. A session is one `ngspice -p -n` process fed over a pipe. It
loads `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at one process corner once, and every later point
is run by changing the temperature (`option temp`), sources (`alter`) or parameters (`alterparam` and `reset`) in
place. Each ngspice runs one thread, and each worker of `-j N` runs its sessions in a folder of its own, which is
emptied first. The run stops with the deck's path, the command and the lines ngspice printed on any of the cases
below:

- an error line from ngspice, a failed `meas`, or a measure printed twice, not at all or not as a number;
- a missing model file, a model path with white space (which ngspice's `.lib` cannot read), or a missing corner;
- a question from ngspice (after an undefined parameter it asks whether to run anyway, and would take the next
  command as its answer), which names the netlist line;
- an ngspice that ends early, or gives no answer to a command within 600 s.

Commands that open a control block (`if`, `while`, `repeat`, `dowhile`, `foreach`, `define`) are refused, because
ngspice would read the driver's end marker as part of the block. Note that `reset` returns the circuit to the
temperature of its deck, so the session sets its temperature again.

`make calibrate` sweeps the reference inverter of *Introduction to Analog IC Design*, chapter 3, over tt, ss, ff,
sf and fs at -40, 27 and 125 C, in one session per process corner. The inverter is drawn in
`xschem/calibration_inverter.sch` and netlisted by xschem, so that its ad, as, pd and ps are the ones xschem
writes. The netlist must hold that circuit and no other: one pfet_01v8 and one nfet_01v8 with W = 1 um, L = 0.15 um
and nf = 1, connected as an inverter, with each parameter that xschem writes given once. A copy without ad, as, pd
and ps is simulated beside it on the same input. `doc/calibration.md`
gives the switching threshold, the 20 to 80 % rise and fall times and their shortening for the fifteen pairs, set
beside the published figures, and names the command and commit that made it.

`make bench` runs the same sweep twice on the same workers, once with one session per process corner and once
with one ngspice per pair, and prints the number of ngspice starts and the wall time of each, their ratios, and
the largest difference between the two sweeps' figures.

## 8. Tools

The tools below must be on the path. CI installs `make` and a C compiler from Debian where they are
missing and fails with a named message when another tool is absent.

| tool                       | use                                                   |
|----------------------------|-------------------------------------------------------|
| `signoff`                  | the project's sign-off (DRC, LVS, extraction, LEF, abutment and the rest) |
| Rust (cargo)               | builds `yolt`; `RUSTUP_HOME=/root/.rustup` and `/root/.cargo/bin` on the path |
| xschem                     | exports the reference netlist                         |
| Magic, Netgen, KLayout     | used by `signoff`                                     |
| ngspice                    | characterisation, datasheets, the calibration study, their tests, and `signoff` |
| Python with KLayout        | `scripts/mag-xor`, `scripts/layout-picture` and their tests, run by `$PYTHON_EXE` (or `python3`) |
| SKY130 kit in `$PDK_ROOT`  | rules, symbols, models and the kit's cells            |

The crates `gds21` and `lef21` are used at version 3.0.0-pre.2, the one that crates.io serves. Its LEF writer ends
the `MACRO` and `SITE` lines with a semicolon, which OpenROAD refuses, so `yolt` mends the `MACRO` line after
writing and writes the site file itself.

## 9. Place and route

The cells are placed and routed by OpenROAD-flow-scripts (ORFS) on the platform `flow/platform/yolt12t/`, which
takes the place of the kit's sky130hd. The platform reads the kit's technology LEF
(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`) and the views that `make` writes
under `build/`: the site LEF, the cell LEFs and GDS files, and the Liberty of `YOLT_CORNER` (default
`tt_027C_1v80`). The flow stops at once when one of them is missing. A user's design needs a `config.mk` with
`PLATFORM = yolt12t`, its Verilog and an SDC file, and is run with the stock ORFS Makefile from its folder:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk PLATFORM_DIR=/path/to/yolt/flow/platform/yolt12t
```

`PLATFORM_DIR` must name the platform inside a Yolt tree that `make` has built, because the platform finds the
views from its place in that tree (`YOLT_BUILD` names another build folder). The results are written under
`results/yolt12t/` of the current folder, or under `WORK_HOME` when it is given. `tests/cases/flow/` holds two
worked examples, a chain of ten buf_2 and ten inv_1 by turns and a 4-bit counter with a synchronous reset and an
enable (`counter/`), which `make test` takes to detailed routing and holds to zero violations.

The settings of the platform are listed below.

| item | setting |
|---|---|
| site and rows | `yolt12t`, 0.46 by 4.08 um, alternate rows flipped |
| li1, met1 and met2 tracks | 0.46 um pitch from x = 0.23 um and 0.34 um pitch from y = 0.17 um, on the pin grid of the cells |
| met3, met4 and met5 tracks | 0.68, 0.92 and 3.40 um pitch, offset by half a pitch |
| routing layers | met1 to met5 for signals, met3 to met5 for clocks |
| power grid | met1 rails on the cell rails (0.48 um), met4 and met5 straps of 1.6 um in VDD and VSS pairs every 27.6 and 24.48 um, pins on met5 |
| well taps | `yolt__tap_1`, every 25.76 um in each row, offset by half that pitch in the neighbouring rows |
| filler | `yolt__fill_1` |
| tie cell and buffer | `yolt__conb_1` (HI and LO) and `yolt__buf_2` |
| flip-flop | `yolt__tspcff_1`, mapped by Yosys `dfflibmap` from the Liberty of `YOLT_CORNER` (`DFF_LIB_FILE`) |
| clock-tree buffer | `yolt__buf_2` (`CTS_BUF_LIST`) |
| register check | `registers.tcl` (`SYNTH_CANONICALIZE_TCL`), which refuses an asynchronous set, reset or load and an initial value |
| parasitics | layer R and C of the technology LEF |

A sequential design needs nothing more than a combinational one. Its SDC declares the clock on its port, as the
counter's does:

```
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
```

Every register is mapped onto yolt__tspcff_1, the only flip-flop of the library. A synchronous reset or an enable
becomes logic in front of its D input, and a register clocked on the falling edge takes an inverter on its clock.
yolt__tspcff_1 has no set or reset, so a register with an asynchronous set, reset or load cannot be mapped. Such a
register stops the flow in its first synthesis step, before any mapping, with one line for each register and the
reason. A register in a submodule is named by its instance path, and a set or reset tied to a constant is folded
away first, as synthesis does. The counter of `tests/cases/flow/counter_async_reset/` stops with the lines below
(the last one is wrapped here).

```
yolt12t: register yolt_counter_async.count has an asynchronous set or reset
ERROR: TCL interpreter returned an error: yolt12t: yolt__tspcff_1 has no set or reset, so 1 register(s) with an
asynchronous set, reset or load cannot be mapped; give them a synchronous reset
```

A register with an initial value (`initial q = 1'b1;` or `reg q = 1'b1;`) is refused in the same step, with the
line `register NAME has an initial value`, because yolt__tspcff_1 powers up in an unknown state (while CLK stays low
after power-up, Q can rest between the rails until the first rising edge of CLK) and synthesis would otherwise drop
the value without a message. The read_slang front end removes initial values before this step, so
the check serves designs read by Yosys `read_verilog`, the platform's default.

`make test` holds the flow to that stop. A design that sets its own `SYNTH_CANONICALIZE_TCL` replaces the check.
Yosys `dfflibmap` then still stops on the same register, under an automatic name, with `cannot be legalized: dffs
with async set or reset are not supported`. A latch is not mapped either, and stops `dfflibmap` with `D latches are
not supported`.

The clock tree is built by TritonCTS from yolt__buf_2, which `CTS_BUF_LIST` names, and is routed on met3 to met5.
TritonCTS builds its trees of buffers, so no inverter is listed.

LU.2 allows 15 um from any point of a well to a tap (`max_tap_distance` of `template/yolt12t.toml`). The tapcell
step measures the distance from the centre of each site to the nearest tap of the same well, in its row or in the
row that shares the well. A tap in the neighbouring row is counted at a vertical distance of 4.63 um, twice the
taller well half. A site beyond the limit stops the flow. In the library block the worst site lies 13.47 um from a
tap. A core narrower than 13 um receives no tap and is refused, and the power grid needs a core of at least 12 um by
11 um.

Timing-driven global placement, the ORFS default, first removes the buffers that timing does not need. A design
that must keep its buffers sets `GPL_TIMING_DRIVEN = 0`, as the example does, or marks its instances with
`set_dont_touch` in a `PRE_FLOORPLAN_TCL` script, as the library block does.

`make` places and routes the library block after the cells, with `FLOW_CORES` cores (default `JOBS`).
`block/library/netlist.py` writes its netlist from `[library] cells` of `signoff/yolt.toml`. The netlist has eight
lanes, and each lane chains the combinational cells with inputs from an input port to an output port and holds one
conb_1 with both outputs on ports. A cell whose source holds a `* storage:` line is sequential. In each lane it
takes the chain's output on its data input and the block's `CLK` port on the clock pins that its `clocked_on` or
`enable` expression reads, and drives ports of its own. A source that cannot be read, or a storage line that does
not parse, stops netlist.py with the file name and line, and so does a cell with a CLK or GATE input but no storage
line. Tap and fill cells are placed by the flow. No instance is resized and no port is buffered. The SDC puts a
10 ns clock on `CLK` and times the other ports against it with 2 ns of input and output delay. Clock-tree synthesis
must move each register's clock pin onto a buffer, which `set_dont_touch` forbids, so `release_registers.tcl`
releases the registers before it and `keep_registers.tcl` marks them again after it. The timing repair of the CTS
step is skipped (`SKIP_CTS_REPAIR_TIMING`), so that nothing is resized meanwhile. The routed database and GDS are
copied to `build/block/library/6_final.odb` and `6_final.gds`, which the `routed` check of sign-off judges with DRC
in KLayout and Magic, with LVS against the cell schematics, and cell by cell against the drawn layouts.
`flow/route-violations` fails the build on a detailed-route violation, or when the count cannot be read.
`make bench` runs the flow again into `build/bench/block/` and prints its wall time and instance counts.

The figures of the library block are listed below, from `make -j4 JOBS=4 FLOW_CORES=4 all` at commit 2a2e1f3 on four
cores. The worst slacks are those that timing-driven placement and the finishing report give, at the 10 ns clock.

| figure | value |
|---|---|
| die | 59.80 by 48.96 um |
| core | 2064.5 um2 (110 sites by 10 rows) |
| instances | 502 (8 each of inv_1, inv_4, conb_1, nor2_1, nand2_1 and tspcff_1, 11 buf_2 of which 3 are clock buffers, 18 tap_1, 405 fill_2, 20 fill_1) |
| utilisation | 24.5 % (506.7 um2 of cells, fill excluded) |
| signal wire | 720 um |
| detailed-route violations | 0 |
| worst slack | 5.46 ns in placement, 5.41 ns at finish |
| flow wall time | 62 s |
