# Registers

The control logic is reached through an 8-bit parallel bus clocked by REF_IN. A write takes effect at the rising edge where REG_WE is high, and REG_RDATA follows REG_ADDR without a clock. Reserved bits read as 0.

We refuse a write that the register cannot hold. A refused write changes nothing and sets the bad-write flag in STATUS, which stays set until a write of 1 to CONTROL bit 3. These writes are refused:

- any write to a read-only register;
- N, CAL_FIRST or CAL_LAST outside 10 to 20;
- WINDOW below 15 (30 mV) or above 63;
- a gain code above 31, a band index above 15 with its end bit, or a base trim above 7;
- TRIM with a majority outside 1 to 8 or with bit 7 set;
- CONTROL with any of bits 7 to 4 set.

A write to TRIM ignores its read-only bits 6 to 4, so a read-modify-write of the majority is accepted.

## Map

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | N | [4:0] | read/write | 20 | divider ratio of the channel, 10 to 20; a new value while locked starts a channel change |
| 0x1 | CONTROL | [3:0] | write, reads 0 | 0 | one-cycle commands: [0] start, [1] calibrate, [2] relock test, [3] clear loss of lock, the excursion and the bad-write flag |
| 0x2 | STATUS | [4:0] | read | 0 | [0] lock, [1] loss of lock (sticky), [2] busy, [3] trim failure or low α in any band, [4] bad write (sticky) |
| 0x3 | WINDOW | [6:0] | read/write | 30 | loss-of-lock window, 2 mV a code, 15 to 63 |
| 0x4 | EXCURSION | [6:0] | read | 0 | largest excursion of v1 − vavg while locked, 2 mV a code |
| 0x5 | RELOCK | [7:0] | read | 0 | reference cycles outside the window after the last relock-test step, saturating at 255 |
| 0x6 | BAND | [3:0] | read | 0 | ring band in use (the trial band during a search) |
| 0x7 | INDEX | [4:0] | read/write | 0 | gain-table entry for TABLE: [3:0] band, [4] end (1 tracking, 0 acquisition); [3:0] also selects the band whose range TRIM reads |
| 0x8 | TABLE | [4:0] | read/write | see below | gain code of the entry that INDEX selects |
| 0x9 | BASE_TRIM | [2:0] | read/write | 4 | base-delay trim of the second close; the cold start sets it |
| 0xA | FAIL_LOW | [7:0] | read | 0 | failure flag of bands 0 to 7 (trim failure or low α) |
| 0xB | FAIL_HIGH | [7:0] | read | 0 | failure flag of bands 8 to 15 (trim failure or low α) |
| 0xC | CAL_FIRST | [4:0] | read/write | 10 | first channel of a calibration |
| 0xD | CAL_LAST | [4:0] | read/write | 20 | last channel of a calibration |
| 0xE | STATE | [3:0] | read | 0 | sequencer state, see below |
| 0xF | TRIM | [6:0] | read/write [3:0], read [6:4] | 4 | [3:0] trim majority in units of 64 votes, 1 to 8 (64 to 512); [5:4] fine range of the band that INDEX[3:0] selects; [6] that band's α lies below 0.85 even at x1 |

## Commands

- Start runs power-up, the bias wait, the band search at N, the helper, the hand-over and the schedule until lock. The first start after reset also sets the base trim.
- Calibrate is the cold start. It sets the base trim, then locks at each channel from CAL_FIRST to CAL_LAST in turn and sets the fine range of the band each one uses and trims it, together with the next slower band, which a search one count off or a temperature drift can pick. A band is trimmed once a calibration, at the lowest channel of the calibration that uses it, where its α is largest. A calibration whose CAL_FIRST lies above a band's lowest channel therefore sets that band's range for the calibrated channels only. A slower band that does not lock at the channel is left untrimmed, since the search cannot pick it there. The sequencer then returns to N and locks.
- Relock test is taken only while locked. It raises the delay code by two codes (39 ps at ff, 46.5 ps at tt and 47.0 ps at ss in the model's parameter tables), counts the reference cycles until the sample is back inside the window, holds 32 cycles, returns the code and waits 32 more.

EN low parks the sequencer with the ring, helper, output and monitor off. EN high restarts from the stored band and table. The band search runs again if N has changed, if the helper ends with vint railed, or if lock does not come within 250 cycles of the hand-over.

## Fine range

Every band holds a fine range, which scales K_fine of the ring and of the delay line's six replica stages. The codes are 0 (x0.35), 1 (x0.5), 2 (x0.71) and 3 (x1). After reset every band holds 0, at which α stays at or below 1.6 and every reset entry of the gain table is stable. Calibration sets the range of each band that it trims, and the range follows the band in use (the trial band during a search). To read a band's range, write the band to INDEX and read TRIM.

A band whose α lies below 0.85 even at x1 keeps x1, sets its failure flag in FAIL_LOW or FAIL_HIGH and its TRIM bit 6, and the LOCK output stays low while it is in use, as for a trim failure.

## Gain table

Every band holds an acquisition and a tracking code. After reset each band holds 16 and 17. The design review asks the reset table to keep |z| < 0.9 for α up to 3.3 at every corner, because α reaches 3.5 at ss. With the split update at N = 10 to 20 and α from 0.5 to 3.3, the sample gain in the model tables puts the largest |z| of codes 16 and 17 at 0.87 (tt) and 0.80 (ss), and at 0.49 and 0.68 over the bands and channels that the tables reach, as `pytest -s tests/test_schedule.py -k reset_table` prints them. The ff table's sample gain was measured from a wrong operating point of the block bench (Loop model failure notes, "Sample gain at ff from a wrong operating point"), and there the same codes reach 0.99. Code 15 reaches 0.90 at tt, so codes 16 to 20 qualify, and code 16 gives acquisition the largest loop gain among them. The tracking entry is odd, because trim steps the tracking code two codes at a time from it and stops past code 31, and at tt the slowest bands come into range only at codes 29 to 31. The same test checks the entries again against the committed tables. Trim abandons a code whose loop does not settle.

Trim overwrites both entries of a band when it finds a tracking code with z between 0.55 and 0.70. A band where no code reaches that range keeps its entries, sets its failure flag, and the LOCK output stays low while it is in use. A bus write to TABLE during a trim is lost if it falls in the cycle where trim writes.

## Sequencer states

| Code | State |
|---|---|
| 0 | idle after reset |
| 1 | parked (EN low) |
| 2 | power-up and bias wait |
| 3 | band search |
| 4 | helper |
| 5 | hand-over |
| 6 | acquisition |
| 7 | base trim |
| 8 | locked |
| 9 | range choice and trim |
| 10 | relock test |
| 11 | calibration step |

## Monitor

The monitor compares v1 − vavg with ±WINDOW. Lock is declared after 8 window samples inside and loss of lock after 8 consecutive window samples outside, only in the locked state. One cycle in four the threshold is raised to one code above the recorded excursion instead, and EXCURSION ratchets up by one code each time a sample exceeds it. Those cycles are not window samples, so 8 window samples take about 11 reference cycles on average. The ratchet cycles follow a pseudo-random sequence, so that a disturbance that repeats every few cycles cannot always miss them. A slow excursion is recorded in full and a single outlier by at most one code.

When vavg stays beyond vmid ± 50 mV for 256 consecutive cycles while locked, one re-centring pulse is sent: recentre_down for a high vavg, because the fine path then holds a ring whose coarse setting runs fast, and recentre_up for a low vavg. The count then starts again.

We set WINDOW at each corner to three times the in-loop noise on v1, which is the sampled slope times the 7 ps jitter budget, and never below 30 mV. This gives about 60 mV at tt.
