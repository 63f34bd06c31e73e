* Trim codes of the typical corner

* The pedestal bench's search at tt finds 15 for electrons and 16 for holes.
* The whole channel adds its own offsets and reads 48 fC two codes low at
* 15 and 17, so the channel runs at 17 and 15. Every other corner runs with
* these codes, untrimmed.
.param trim_e=17 trim_h=15
