* Trim codes of the typical corner

* The pedestal bench's search at tt finds 17 for electrons and 15 for holes.
* The whole channel adds its own offsets, and with the codes of the search
* before the comparator biased itself (16 and 15) it ran at 17 and 15. The
* channel keeps that difference, so it runs at 18 and 15. Every other corner
* runs with these codes, untrimmed.
.param trim_e=18 trim_h=15
