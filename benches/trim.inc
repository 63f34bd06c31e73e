* Trim codes of the typical corner

* The pedestal bench's search at tt finds 15 for electrons and 16 for holes.
* The whole channel adds its own offsets, and at 16 the channel bench read
* 48 fC holes two codes high, so holes use 17. Every other corner runs with
* these codes, untrimmed.
.param trim_e=15 trim_h=17
