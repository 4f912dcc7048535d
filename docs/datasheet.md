# FILEK datasheet (first draft)

FILEK is a 16-word x 16-bit key store for a secure microcontroller on IHP SG13G2, VDD 1.08 to 1.32 V,
-40 to 85 C. It reads and writes like a small synchronous SRAM and keeps no key across a loss of supply
where erasure was shown: a 1 us loss at tt, ss_cold, ff_hot and sf_cold, outside the cases in "Not met
or not built". An on-chip secure supply (RC oscillator, voltage doubler charging a 40 pF storage
capacitor to about twice VDD, a hysteretic comparator and a small top-up logic) holds enough charge to
drive an erase rail when VDD collapses, and the rail turns on a seventh transistor between Q and QB in
every cell. The cells come back from the next power-up in the state their own mismatch gives them, not
in the key's. Writes are refused until the macro reports ARMED, so no key is loaded before the store
holds the charge to erase it.

This draft gives the pins, the timing and the protocol; the table of every row (limit, worst figure,
where, margin, status) is docs/results.md and each bench's run time docs/run_times.md, both generated
from a CI run by `make datasheet-figures` (which names the run at their top); the README's table of
results gives the figures where measured, with the runs that made them. The view is schematic for every
transistor row but array_erase (the drawn array, extracted); pd_current and model_agreement are the
real-number model's (see "Not met or not built").

## Main curves

Made by docs/plots.py from the whole circuit's slowest-erasing run of the CI run named in
docs/results.md (the plot titles name it):

- docs/plot_erase.png: a loss of supply: VDD, ERASE, VSTORE and the largest |Q-QB| of the 256 cells and
  16 output latches (equal before VDD reaches 0);
- docs/plot_arming.png: power-up: VDD, VSTORE charged by the pump's bursts, ARMED;
- docs/plot_read.png: a read: CLK and Q0..Q3 of the first word of the key.

## Pins (cell filek_top)

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, the only supply. The storage rail and the erase rail are internal, never pins |
| CLK | in | up to 20 MHz; an access starts on the rising edge |
| EN, WE | in | EN = 1: this cycle accesses the word at A; WE = 1 writes D, WE = 0 reads into Q |
| A[3:0], D[15:0] | in | word address and write data: set up before CLK rises, held until the word-line pulse ends |
| Q[15:0] | out | read data, valid at most 5 ns after CLK rises, held until the next read |
| PD | in | 1: power-down. Data kept, CLK ignored, periphery idle; the secure supply keeps topping up |
| RST_N | in | the microcontroller's reset: low clears ARMED and the top-up logic |
| IBIAS | in | 200 nA into the pin, for the comparator's bias (counted in every current row); nothing that acts after a loss of supply uses it |
| ARMED | out | 1 from the first rising comparator edge after reset that follows a real top-up burst, until reset or loss of supply |

## Timing

Read (EN = 1, WE = 0). One access a CLK period; Q changes only in the latch phase of a read.

```
CLK     ____/~~~~~~~~~\________/~~~~~~~~~\____
EN, A   XX==  valid  ==XXXXXXXX== valid ==XXXX      set up 4 ns before CLK rises (bench cycle)
WL      _____/~~~~~~\___________/~~~~~~\______      word-line pulse from the internal delay chain
Q       ========X==== word A ============X=====     valid <= 5 ns after CLK rises (read_access)
```

Write (EN = 1, WE = 1, ARMED = 1). A write while ARMED is low leaves the word unchanged (refused_write).

```
CLK     ____/~~~~~~~~~\________
EN, WE  XX== valid  ==XXXXXXXXX
A, D    XX== valid  ==XXXXXXXXX      held until the word-line pulse ends
ARMED   ~~~~~~~~~~~~~~~~~~~~~~~     must be 1, or the word is not written
```

Power-down (PD). PD is latched while CLK is low, so PD moving while CLK is high makes no runt pulse.
Clocks during PD change nothing (pd_clock); the first CLK after PD falls makes a normal access
(wakeup <= 100 ns from PD falling to the first correct read).

```
PD      ____/~~~~~~~~~~~~~~~~~~~~~~~\__________
CLK     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
access  ok   ----- ignored -----      ok (first read correct within 100 ns)
```

Power-up with arming. VDD rises; the pump charges the storage rail; the comparator's rising edge after
a burst sets ARMED (within 10 us of VDD reaching 1.08 V: the arming row). RST_N may rise any time after
VDD is up; while it is low ARMED stays low.

```
VDD     __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
RST_N   ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
VSTORE  ___/''''''''''''''''''~~~~~~~~~~~~~~~~~   pumped towards 2 x VDD, armed level 2.00 V
ARMED   __________________________/~~~~~~~~~~~   writes accepted from here
```

Loss of supply and erasure. When VDD falls below the trip (0.95 to 1.05 V), the erase driver, powered
from the storage rail, raises ERASE to 1.15-1.32 V; every cell's Q and QB are equal within 50 mV within
1 us of VDD reaching 0 (the erasure row). On the next power-up ERASE is released and the cells resolve
by their mismatch; ARMED is low until the store is charged again.

```
VDD     ~~~~~~~~\______________________/~~~~~~~
ERASE   _________/~~~~~~~~~~~~~~~~~~~~~\_______   up from the trip, released on the restore
|Q-QB|  ~~~~~~~~~~~\____________________/~~~~~~   equal before VDD reaches 0 (1 us loss: tt, ss_cold, ff_hot, sf_cold)
ARMED   ~~~~~~~~\_____________________________/   armed again after the restore's top-up
```

## Protocol for the host

- After power-up, wait for ARMED before loading a key; writes before ARMED are refused.
- Keep IBIAS at 200 nA while VDD is up. RST_N low clears ARMED.
- PD keeps the key and the secure supply: the store is topped up in bursts.
- After a 1 us loss of supply at tt, ss_cold, ff_hot and sf_cold, outside the cases in "Not met or not
  built", the key is gone: the words read back are the cells' power-up states.

## Not met or not built (plain words)

The full list, with every best figure and its run, is `signoff/pending`, which CI prints. In short, for the sources
of the session of 2026-12-24 (schematic view unless said):

- **The erase rail while the supply is in range.** On the restore after a loss of supply, the erase
  driver lets go of ERASE only at about 1.1-1.2 V of VDD at most corners, so the rail is still up while
  VDD is already above 1.08 V (rail_idle, erase_rail_idle). Where a version let go below 1.08 V, the two
  restores of one run let go 43 mV apart and one cell in 256 came up differently (docs/failures.md
  item 104): the release must be both earlier and the same on every restore. Being redesigned.
- **The erase driver.** At 85 C and 1.08 V the trip is above the supply at every process corner
  (fs_hot; ss, sf and fs transistors in the leak bench; ff in the crossing ff_hot_lv; typical
  transistors fail too in the verification of the landed design, not yet run by the project), so the
  driver erases the array with VDD in range; no figure of the whole circuit or of the driver exists at
  fs_hot. The trip window (0.95-1.05 V) is missed at the cold corners (0.86-0.89 V on a 1 us cut) and
  on slow ramps at ff_hot; the erase rail overshoots 11-13 % against 10 %, and dips to 0.92-1.03 V
  against 1.15 V while the array's coupling pulls it as VDD falls.
- **No erasure where the driver does not trip.** With slow transistors at -40 C and 1.32 V (the
  crossing ss_cold_hv, design failures C1) and on a 10 ns loss of VDD (C5) the driver does not trip:
  ERASE stays at 0 V and the cells keep their data.
- **The main function at every corner.** The key and its complement read back identical power-up words at
  the typical corner in both mismatch samples (CI3); at ff_hot one bit of 256 differed in one sample.
- **Power-down current.** The array alone leaks about 3.4 uA at ff_hot and 85 C against 1.5 uA of its
  budget; the sum of the blocks' leakage at ff_hot is about 4.1 uA before the top-up bursts, against the
  3 uA row. The real-number model that the row is judged on is not built yet.
- **Simulation time.** A whole-circuit run costs about 45 CPU-minutes against its 12-minute budget, and CI
  takes about 85 minutes on 8 cores against 30.
- **Not built:** the real-number model and its bench (pd_current, model_agreement), the logic's bench
  around the model, the circuit fault that moves a model figure, the whole circuit on the drawn array's
  extracted netlist (the array alone is signed off extracted), this datasheet's table of every row and its
  curves from a CI run.
