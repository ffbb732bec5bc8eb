thinring_dsm: second review of the plan
=======================================

Cases found by reading the plan and the specification, before simulation; each is written here
as it held for the plan, with what the design does about it. The first review's findings DR-1
to DR-13 and their tests are in the project's review table ("Design review findings").

Case 1: the chop guard weights one code in four
-----------------------------------------------

A guard that holds the integrators for about 20 ns after each chop edge falls in one clock
period of four, so that period's DAC code weighs about 0.68 against 1 for the others, while
DOUT weighs every code alike. The loop then nulls a weighted sum, and quantisation noise near
4, 8 and 12 MHz folds into the band with a gain of about 0.09: near 68 dB of SNDR before any
other error. The ramp rows cannot see it; a model without the chopper and guard cannot either.

In the design: the guard holds the integrators while CLK is low in every period (31 ns, more
than the 8 input time constants that the chop edge needs), so every code has the same weight.
The loop model carries the guard; its chopper and the SNDR figure come with the model's own
work, and stand on the pending list until then.

Case 2: a fast fold is served the wrong way
-------------------------------------------

A lead flip-flop follows the rings only at their edges, so it can lag the phase by several
codes. If a request is served only while AND(U) or NOR(U) is high, a request that rises after
AND(U) has fallen is not served as UP; the code then falls as the phase rises, the loop's
feedback turns positive until the next fold, and the count slips by a whole ring cycle.

In the design: a latch holds whichever of AND(U) and NOR(U) was high last, and a request is
served in that direction whenever it comes.

Case 3: a runt request at the window's edge corrupts a binary count
-------------------------------------------------------------------

At zero input the code sits on the 63|64 fold, where a binary count changes all three bits. A
request that meets the window's opening edge can leave a runt pulse that toggles some flops and
not others, and the DAC code jumps by tens of codes; nothing corrects it if Q5 still matches
lead. Short transistor runs and the RTL benches would rarely show it.

In the design: the count is held in Gray code with its direction latched before the event, so
one flop changes per event and a runt leaves the old or the new count; it is decoded to binary
for the code.
