# Design notes: crossings of the ranges

## 1 Runs

`make crossings` ran the block bench once at four crossings of the specification's ranges, outside CI. The runs started on 53643bf, whose cells and block decks are those of 0d49a9a. doc/crossings.md has the table. Two crossings gave every row, and every binding row is met there:

- ff_hot_low: ff at 0.665 V and 125 C, R and C at -20%;
- ss_rc_low: ss at 0.665 V and 125 C, R and C at -20%.

The closest is phase_margin at ss_rc_low, 51.4 deg against 50, where the bandwidth is 8.53 to 9.14 MHz against 10.41 to 11.27 MHz at ss with R and C at +20% (CI run of 41f8e97). The cause of that move was not traced in this run.

## 2 Runs that stopped

The two other crossings stopped at an operating point, so none of their rows is measured:

- **ss_cold** (ss at 0.665 V and -40 C, R and C at +20%). The oscillator deck of band 11 failed its operating point with the direct solve, and a copy of the deck with gmin stepping first (`.options noopiter`) failed with dynamic gmin, true gmin and source stepping in turn (dev run). The solver named a kit inverter's internal node. Conventions section 3 records the same failure in the first loop's oscillator deck at ss, which solved with the slow models at 25 C.
- **ff_rc_high** (ff at 0.735 V and -40 C, R and C at +20%). The divider deck at N = 17 failed from all three of the runner's starts (vbn at its bias, the direct solve, and vbn 2 mV higher). At ff, N = 17 already takes the direct solve at the nominal corner (doc/notes/divider.md, sections 14 and 17).

Neither is a block that stops working: the deck has no operating point from which to start. Both are listed in signoff/pending (crossing-ss-cold and crossing-ff-rc-high) with what would mend them: a start from a stored operating point of the same deck at a nearby temperature, or a ramp of vdd from zero in place of the operating point.
