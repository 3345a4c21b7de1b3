# Modes

## Power-down

A patch measures for a small part of its life, so EN low turns the macro off between
measurements. gd_bias pulls its nmos gates to VSS and its mirror gates to VDD, cuts the start-up
pull-up and holds the start-up node low. Each gd_buf pulls its bias node IB to VDD, which turns off
every pmos source and so every branch, and holds its output at VSS through a 0.3 µm by 1 µm nmos,
so that the ADC input is defined. Each cell makes its own `enb` with a minimum inverter, so EN is
the only new pin. The devices and their layout are in the gd_bias and gd_buf notes.

The phase pins must be low while EN is low, and the trim pins keep their code. The switches and the
S/H have their own drivers, which draw no current while their inputs are static, so they need no
gating. EN rising restarts the bias from its own edge: the pull-up lifts the start-up node, which
opens the mirror, and the core then holds the node low again. A cycle may start 10 µs after EN
rises.

## Benches

Every bench of the channel ties EN to VDD through the testbench, where EN is VDD scaled by a pulse
`en_ctl`, so it follows any supply ramp. The phase clocks take a delayed start (`t_start`), and with
`rest_low=1` every phase is low before it. With the defaults nothing changes: the sources that
start high gain a point at 5 ns at the same level.

| bench | in CI | what it runs | figures |
|---|---|---|---|
| power_down | yes, row pd_current | EN low from the operating point, phases low, references present, VDD current averaged from 10 µs to 20 µs | pd_current_na, and the VREFH and VREFL currents |
| wake | yes, row wake_error | the short cycle at 100/200 pF from the operating point, against the same cycle started 10 µs after EN rises from a power-down | wake_error_uv, the energy of the wake-up and of the short cycle |
| modes | no, `make modes` | EN toggled every 32 µs, falling 15.5 µs into a cycle while both sides hold; EN low through a 1 µs supply ramp and high 3 µs later; a whole 50 µs cycle after a wake-up | the error of each woken cycle, the outputs at the end of each power-down, the energy of a measurement and the average power at 250 measurements a second |
| acquisition | no, `make modes` | a 5 pF capacitor at VSS joins a held OUTP through 250 Ω; the held outputs' rejection of VDD ripple by AC analysis | the time to settle within 10 µV, the dip, the rejection at 1 kHz to 1 MHz |

The CI cost of the two rows is under three short cycles a corner: the steady cycle (15.3 µs), the
woken one (27 µs with its power-down and wake-up) and the power-down deck (20 µs with no edges,
which costs little). The planted ungated pull-up reruns only the power-down deck.

## Results

In the clean-clone CI runs of commits dcc49a8 and 8829527, with every block extracted, pd_current was 0.070,
0.047 and 1.73 nA at tt, ss_cold and ff_hot, and wake_error 0.11, 0.006 and 2.7 µV. The ungated
pull-up gave 747 nA to 844 nA. The mode changes, the energy and the acquisition are in the
mode-change record and the datasheet.

## Checks of the figures

The power-down current is set by the circuit and not by the simulator. On the schematic at ff_hot
it was 3.47 nA, 3.47 nA and 3.52 nA with gmin at 1e-15, 1e-13 and 1e-12 S (the deck sets no
shunt), and 846 nA with the start-up pull-up left ungated. The wake and modes decks keep the short
cycle's 1 TΩ node shunts, so the current that they print while asleep (about 2 nA at tt, against
0.1 nA from the power_down deck) is an upper bound, used only for the average power.

The woken cycle meets the running one to a few µV, and it would do so with a much shorter wake-up:
with 0.3 µs, 1 µs and 3 µs from EN to the cycle, ΔV moved by under 2 µV on the schematic at tt,
because the buffers settle for 5 µs before the first hold in any case. A start-up that does not fire
on EN leaves the buffers without bias and moves ΔV by volts, which the row catches.

## Design failures

The first acquisition deck read a held output of 1.27 V that drifted through the run. Its phase
clocks started their cycle at t = 0, so SHT_P rose after 5 ns and the hold node tracked DP at Vrefl,
and its hold nodes were tied to their level through 1 PΩ, which the 1 TΩ of gmin on the same node
outweighed. The deck now keeps every phase at its level of t0 (`t_start=1`) and ties each hold node
through 10 GΩ, which sets its operating point and nothing above 10 Hz.
