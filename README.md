# cinder-shift

cinder-shift characterises standard cells under NBTI ageing and writes aged NLDM Liberty for
sky130_fd_sc_hd and sg13g2_stdcell. Every PMOS gate of a cell's netlist is driven through a
source of dVth volts, so the device sees V(gate) + dVth and its threshold magnitude grows by
dVth. ngspice sweeps dVth from 0 to 200 mV in 10 mV steps over each timing table's grid, and
every table point gets an anchored linear and an anchored quadratic function of dVth that
returns the fresh value exactly at zero shift, as in "Timing Degradation of CMOS Logic Gates",
section 6.2. Every number in a written library comes from the project's own ngspice runs. The
kits supply netlists, layouts, device models and Liberty conventions, and nothing else.

## 1. Use

The make targets below cover the project. Each makes its own virtual environment and installs the
package on a fresh machine.

    make          # both kits' cells, the held-out and timed-path reports, aged libraries in lib/, signoff
    make test     # the tests, then CI's sample built afresh in build/ci, held out and signed off
    make cost     # model load, transient cost and session ratio, into build/KIT/cost.json
    make performance CI_LOG=LOG CI_BUILD=DIR   # reports/performance.md, from a timed 2-core CI run

The stages can also be run one at a time.

    cinder-shift driver-waveform --kit ihp-sg13g2
    cinder-shift sweep --kit sky130A --cells cells/sky130.txt --kit ihp-sg13g2 --cells cells/sg13g2.txt \
                       --dvth 0:0.200:0.010
    cinder-shift fit --method quadratic --anchored
    cinder-shift vth-check
    cinder-shift holdout --report reports/holdout.md
    cinder-shift anchor-check
    cinder-shift paths --report reports/paths.md
    cinder-shift write --dvth 0.050 --out build/sky130_hd_aged_50mV.lib
    cinder-shift holdout --check build/sky130_hd_aged_50mV.lib
    cinder-shift paths --check 'lib/*.lib'
    cinder-shift waveform-study --report reports/waveform.md
    cinder-shift disable-study --kit sky130A --cell ebufn_2
    cinder-shift three-state-check --kit sky130A lib/sky130_hd_aged_tt_155mV.lib
    cinder-shift clock-edge-study --kit ihp-sg13g2 --cell dfrbp_1
    cinder-shift constraint-cost --kit ihp-sg13g2 --cell dfrbp_1

The full build characterises inv_8, a21oi_1, mux2_1, fa_1 and ebufn_2 of sky130_fd_sc_hd and
nand3_1, xor2_1 and dfrbp_1 of sg13g2_stdcell (cells/). A line of a cell list may give the
cell's own shift range after its name, which must run from 0 V to the kit's largest shift. Every side state of every arc is simulated and fitted,
and each of a written timing group's four tables holds, at each point and shift, the largest
value over the group's side states, taken table by table after each state's fit is evaluated.
A group's transition can therefore come from another state than its delay, as OpenSTA would
take it from one group per state. The written libraries keep each kit's grouping: sky130 writes
one group per related pin and sense (mux2_1 writes S twice, fa_1 writes SUM twice for each
input), and sg13g2 xor2_1 writes a group per side state with when and sdf_cond beside a default
non_unate group.

Every written cell carries pg_pin groups, every signal pin a related_power_pin and a
related_ground_pin, and every library a voltage_map. sky130 libraries copy them from the kit's
Liberty. The sg13g2 kit's Liberty has none, so its libraries take the supplies of
kits/ihp-sg13g2.toml: VDD as primary_power and VSS as primary_ground, mapped to 1.2 V, the
library's nom_voltage, and 0 V. write refuses a library that lacks any of them.

Each run of a point, side state and shift simulates the rising and the falling input edge, each
in a tran of its own from the operating point of the level before it, so no edge depends on the
internal node levels that another edge left.

Every input edge, in arc, grid, holdout, capacitance and path decks alike, takes the shape of
the kit's driver waveform, scaled so that its lower-to-upper threshold time is index_1 times
slew_derate_from_library and timed from its input_threshold crossing. The sky130 kit's Liberty
declares a ramp (normalized_driver_waveform "ramp", driver_model "ramp"), so its edges are
straight ramps. The sg13g2 kit's Liberty declares no waveform, so its edges take the shape that
`cinder-shift driver-waveform` measures on a chain of four fresh nand3_1 (A switching,
B = C = 1, each stage loaded by two A pins) driven by a ramp at the middle slew of nand3_1's
index_1. Both edges at the third stage's input are timed at 25 shares of the swing from 0.01
to 0.99, each at its first crossing after the edge's last departure from its starting rail,
normalised to their 20 to 80% time, the falling edge mirrored, averaged and closed to shares 0
and 1 along the end segments. kits/ihp-sg13g2.waveform.toml holds the result as `[models]
waveform`, the only key signoff accepts there, and both sg13g2 signoff configurations include
it. make and CI measure the waveform again and fail where a point has moved by more than 0.005
of the 20 to 80% time. A kit header that declares one curved shape for both edges would be used
as declared, and one that declares differing rise and fall shapes, or per-pin shapes, is refused
naming the kit. Every written sg13g2 library declares the edge as its normalized_driver_waveform,
in library units at each index_1 slew of its tables. reports/waveform.md compares the ramp, a
real driver and the shaped edges on nand3_1 and a21oi_1.

sweep extracts or copies each cell's netlist into build/KIT/netlists, adds grid points where
bilinear interpolation misses, on each side state's tables and on each written group table
(build/KIT/grid.json), runs every ngspice session and writes build/KIT/sweep.json. Every session
runs one ngspice thread and holds at most the kit's session size in transients (kits/KIT.toml),
chosen so that loading the models takes at most 5% of its CPU time. Given several kits, each with
its --cells, one sweep runs them on one pool of cores, which starts the largest waiting session
of any kit first, and holdout does the same for every fitted kit. --jobs sets the pool's cores
(by default those the process may run on, capped by memory). CI's sample is swept at 0 to
200 mV in 40 mV steps (0:0.200:0.040), and lib/ci is built by that same recipe. The full
libraries keep 10 mV steps. fit writes build/KIT/fit.json with every method, and --method with
--anchored selects the one that write uses. write takes dVth in volts within the swept range,
and takes the kit from the file name when it names one fitted kit (sky130 or sg13g2).

holdout runs ngspice at 15, 85 and 155 mV, which no sweep uses, on every grid point, 16 off-grid
points an arc group, the worst midpoint of the grid search, and the centre of every grid cell
whose corners disagree at some swept shift on which side state is largest for a table. A
disable does not depend on the load, so it is held at its first load at every slew of the index,
and instead of a worst midpoint at 15, 50 and 85% of each slew interval and at the slews that
the kit file names in [holdout] disable_slews_ps. It
compares the written table of every method, interpolated as OpenSTA does, with the largest
ngspice value over the group's side states. A cell with any held-out value past the arc bound,
the larger of 5% of ngspice and 2 ps, for the anchored quadratic is left out of every library
that write makes, and it must stand on signoff/pending with its error. build/KIT/holdout.json
carries the hashes of sweep.json, fit.json and the package's sources, so write and holdout
--check refuse one that is stale. vth-check compares the gate source with the model's own
threshold parameter on inv_8 at 100 mV, anchor-check compares the library written at zero shift
with the swept fresh values to the written digits, and compare-signoff compares holdout's
ngspice with signoff's own re-simulation at 155 mV, taking each signoff item's largest value
over its side states. The held-out report splits each method's errors into delays and
transitions and sets the three claims of "Timing Degradation of CMOS Logic Gates", section 6.2,
beside those figures.

paths times whole paths. Each fitted kit's library, as write would make it at 0, 50 and 155 mV,
maps adders/adder4.v, a 4-bit ripple-carry adder, in Yosys (tcl/yosys/map_adder.tcl) with
`abc -g` and techmap rules built from the cells that library holds. NAND is always on the gate
list, because `abc -g AOI3,MUX` crashes ABC's mapper on this adder. NAND maps onto sky130
a21oi_1 with B1 tied to 0 or sg13g2 nand3_1 with C tied to 1, NOT onto inv_8 (or a21oi_1 with
A2 = 1 and B1 = 0 where inv_8 is absent) or nand3_1 with B = C = 1, AOI3 onto a21oi_1, MUX onto
mux2_1, XOR onto xor2_1, and extract_fa puts full adders onto fa_1. Every tie holds a side state
the cell was characterised in, and no cell takes one net on two inputs. A library without a
cell for NAND and NOT fails, naming it. Every library is mapped twice, onto all its cells and
onto those of the CI sample's cells that it holds (nand3_1 on sg13g2, a21oi_1 and inv_8 on
sky130, by the same rules, so a21oi_1 alone still maps), because a library's own mapping can
miss the chain that shows a cell's error. Where both give the same rules, as on the CI sample's
own libraries, one netlist serves both, and a library that holds none of those cells has no
second row, the report naming the pending row of the cell left out. OpenSTA
(tcl/sta/time_adder.tcl) times each netlist at a 100 ps input slew and a 5 fF load on every
output, and the worst path that some input vector sensitises is simulated in ngspice on the
aged cell netlists, every such vector in turn, with the slowest taken. The input port takes the
kit's input edge at the same slew. ngspice must lie within 10% of OpenSTA. The cells of a path that misses are
left out of write at that shift and stand on signoff/pending with the error. OpenSTA's arrival
is also summed from table.py's look-ups along the path, and must agree within 0.05 ps.
paths --check runs the gate on written libraries, and CI runs it on lib/*.lib and on the CI
sample's libraries. A path deck names no library, and its window follows OpenSTA's arrival
rounded up to 100 ps, so a path run is keyed by what it simulates, and `paths --runs-from BUILD`
reads another build's runs of the same simulation from its cache. CI's check of lib/*.lib reads
the CI sample's runs that way.

Pin capacitance is the input charge at the lightest grid point, integrated from the start of
each input edge to 10 ps past the end of a ramp of the same slew and input threshold crossing,
over the swing the input crosses within that window, and the largest over side states. For a
ramp this is the ramp and 10 ps past its end, over the whole swing. A shaped edge reaches its
rail only at 3.5 times its 20 to 80% time, and a window over its whole tail read nand3_1's pins
about 18% heavier than the ramp's window did. capacitance-study
compares that window and four others with the kits' own rise and fall values, and reference
writes reports/reference.md from it and from signoff's comparison of the fresh tables with the
kits' tables at tt_fresh. The same report sets xor2_1's default groups beside the kit's, whose
default group copies the tables of one side state where the written one bounds them all.

    cinder-shift capacitance-study --kit sky130A --cell inv_8 --cell a21oi_1
    cinder-shift reference --report reports/reference.md --signoff build/signoff/sky130_hd_aged \
        --signoff build/signoff/sg13g2_aged --capacitance build/sky130A/capacitance_study.json \
        --default-group ihp-sg13g2 sg13g2_xor2_1 lib/sg13g2_aged_tt_000mV.lib

A three-state output (ebufn_2's Z, three_state "(TE_B)") gets the kit's three groups. A to Z is
combinational and is measured with TE_B = 0 only, because the other state leaves Z floating.
TE_B to Z three_state_enable (negative_unate) times TE_B falling from its 50% crossing to Z's
50% crossing, with Z started at the other rail by a 1 Mohm resistor to a source at that rail,
A = 1 for cell_rise and A = 0 for cell_fall. TE_B to Z three_state_disable (positive_unate)
holds Z at VDD/2 by a source and times TE_B rising from its 50% crossing to the last time the
channel current of the transistors at Z falls to 10% of the fresh cell's value before the edge,
A = 0 for cell_rise (0 to Z) and A = 1 for cell_fall (1 to Z). The channel current is the sum of
the magnitudes of ngspice's [id] of each transistor whose drain or source is Z, named by the kit
file's [spice] channel_current. The source's own current also carries the displacement current
of the cell's inner nodes, which steps where TE_B's ramp ends, so a delay timed on it follows
the ramp's end wherever that step crosses the level. Of the definitions that `cinder-shift
disable-study` runs on the fresh cell, this one came nearest the kit's disable tables among
those free of displacement current (reports/reference.md). The level stays the fresh cell's at
every shift, and each deck takes it from an operating point at 0 V before its shifts. The
1-to-Z current of the aged cell lingers near a tenth of its own driven value for some 20 ps
before it decays, so at TE_B slews up to 12 ps and shifts from about 110 mV a share of the aged
value made the delay jump by about 11 ps. Because the source
fixes Z, a disable does not depend on the load, so it is simulated at each slew at the first
load, and the value stands for its whole row. Its grid rounds add slews at that load alone, where
interpolation between slews misses, and its tables take the loads that the enable group ends the
grid with. Its transitions are written as a scalar 0, because a released output makes no edge.
Z's own capacitance is measured with TE_B = 1 and Z driven by the input edge, in the window of
the input pins, as the largest over A's levels, and written as Z's capacitance,
rise_capacitance and fall_capacitance. OpenSTA adds that capacitance to the load of the net
that Z drives, so every deck of a Z group hangs the index point less Z's own rise or fall
capacitance, and the kit's index_2, which counts the kit's own 2.75 fF, is moved by the
difference to the measured 4.1 fF, so that the loads simulated are the kit's 0.5 to 125.4 fF.
A flip-flop (dfrbp_1, ff (IQ,IQN) with next_state "D", clocked_on "CLK" and clear "!RESET_B")
gets the kit's four delay groups and its ff group, and CLK keeps clock : true. Q and Q_N from CLK
are rising_edge and non_unate, RESET_B to Q is clear (cell_fall and fall_transition) and RESET_B
to Q_N is preset (cell_rise and rise_transition). Each tran carries one edge of CLK or RESET_B
from a stored state, which `.ic` sets at the operating point on the two latch nodes that
kits/ihp-sg13g2.toml names ([latches]): the slave node holds the state, and the master node
holds it while CLK is high and follows D while CLK is low. A clock tran starts D at the level of
the other output edge and moves it 1 ns before the clock crosses its threshold, at the kit's
smallest slew. A clear tran starts from Q = 1 under each of the four levels of CLK and D, and
its tables are the largest over them. Q and Q_N switch in the same tran and both carry the
point's load, so one tran gives both outputs' tables, and the Q_N groups keep the Q groups'
index through the grid rounds. Each input's capacitance comes from runs of its own that drive
it alone, in every level of the other inputs and stored state. These decks leave klu off,
because with klu the `.ic` operating point printed "Dynamic gmin stepping failed", and they run
at chgtol 1e-15 and trtol 0.15. A reset sets the latch levels, so the trans of a loop are grouped
by them. `cinder-shift clock-edge-study` shows the D lead, compares the one-edge deck with a
two-edge deck at the kit's four corner points, and compares trtol 0.15, 1 and 7 and chgtol 1e-16
and 1e-15, keeping the loosest setting within a quarter of the arc bound (performance report,
section 5.1).
`cinder-shift constraint-cost` times the constraint probe deck and a warm setup search, for the
estimate of step 8 in CI. The setup, hold, recovery, removal and min_pulse_width groups are not
built yet, and each stands on signoff/pending as a cinder:constraints row.

The sweep takes the runs that the last grid rounds made at 0 V and the largest shift at points
of the final index, so it runs those points at the other shifts alone. The values are the same
as a run of the sweep's own, because every tran starts from its own operating point.

`cinder-shift three-state-check` runs its own deck on a written library, with Z held through
a zero-volt source, the channel current at Z written out and its crossing found in Python, and
compares one 0-to-Z and one 1-to-Z disable delay, one enable and one A to Z delay with the
tables, within 5% or 2 ps. Before the edge the channel current must carry the source's current
within 0.1%, or a transistor at Z is missing from the channel sum. Its disable level is 10% of
the fresh cell's channel current, from an operating point at 0 V after its run. In the same run
it drives Z with TE_B = 1 through a zero-volt source,
integrates that current in Python over the sweep's window, and compares Z's rise and fall
capacitance with the library's within 5%.
make runs it on lib/sky130_hd_aged_tt_155mV.lib and CI on the CI sample's 155 mV library.

## 2. Tools

The tools below must be on PATH. They are used as installed on the machine, except make and
GNU time, which .ci/run installs from Debian's packages where they are missing.

| Tool          | Use                                                                  |
|---------------|----------------------------------------------------------------------|
| ngspice 45    | every simulation, one thread a session                               |
| Magic         | C-only extraction of the sky130 cells                                |
| Yosys         | reading the written libraries, and mapping the adder onto them       |
| OpenSTA (sta) | reading the written libraries, and timing the mapped adder           |
| signoff       | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| GNU time      | /usr/bin/time, the wall and CPU time of each step of make test       |

The kits are read from $PDK_ROOT (sky130A and ihp-sg13g2). The Python packages are numpy,
liberty-parser, matplotlib (the held-out histograms), tqdm and pytest, all served by PyPI.

## 3. Sign-off

signoff judges four configurations in signoff/. The two _aged ones judge the committed
libraries in lib/, and the two _ci ones judge the libraries that `make test` has just built in
build/ci/lib, with lib/ci as their committed copy. A last line of SIGNOFF OPEN means that
every failure stands on signoff/pending, the list of everything the specification names that
is not built yet or that misses. Only SIGNOFF PASS is signed off, and no release is made
while signoff/pending holds a row. sky130_hd_ci also plants the four faults of tests/faults in a
copy of the project, and each must be caught by the check its entry names. The held-out and
timed-path gates never stand on the list, and .ci/run fails when a cinder:holdout or
cinder:timed_paths row is there. signoff's arcs check hangs the whole index_2 on ebufn_2's Z,
where OpenSTA and the tables count Z's own capacitance in it, so those items stand there as
'tool:' rows, and three-state-check and the held-out gate stand in for them. A cell or corner left out by a gate stands there instead,
under a liberty row with its measured error. A corner whose library would hold no cell is given
no library, because OpenSTA refuses an empty one. The two sg13g2 configurations include
kits/ihp-sg13g2.waveform.toml, so signoff re-simulates every sg13g2 table with the edge it was
made with.

## 4. Layout

| Path              | Contents                                                                 |
|-------------------|--------------------------------------------------------------------------|
| cells/            | cell lists of the full build and of CI's sample                          |
| kits/             | what no Liberty says: models, supplies, PMOS names, corner, the driver   |
|                   | chain, and ihp-sg13g2.waveform.toml, the measured sg13g2 input edge      |
| templates/        | ngspice deck templates                                                   |
| tcl/magic/        | the extraction script                                                    |
| tcl/yosys/        | map_adder.tcl, the adder onto one library's cells                        |
| tcl/sta/          | time_adder.tcl, the mapped adder's worst paths                           |
| adders/           | adder4.v, the 4-bit ripple-carry adder                                   |
| src/cinder_shift/ | the package                                                              |
| signoff/          | configurations, locked limits and the pending list                       |
| lib/              | committed aged libraries, lib/ci for CI's sample                         |
| reports/          | holdout.md with its histograms, paths.md, performance.md, options.md,    |
|                   | reference.md, waveform.md                                                |
| reports/timing/   | the run and time lines of the timed runs in performance.md, section 7    |
| doc/              | design_review.rst                                                        |
| tests/            | pytest, inputs in tests/cases, files cut from the kits in tests/fixtures,|
|                   | planted faults in tests/faults                                           |
