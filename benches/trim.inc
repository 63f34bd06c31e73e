* Trim codes of the typical corner

* The pedestal bench's search at tt picks these; the whole-channel and
* conversion benches use them at every corner, untrimmed there.
.param trim_e=15 trim_h=16
