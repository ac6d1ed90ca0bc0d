Hutch-Loop refdiv_taps: the calibration taps of the drawn reference string
* ----------------------------------------------------------------------------
* refdiv_taps.sp  tapp - tapn against 0.4438 V, and vcm, on the extraction
* ----------------------------------------------------------------------------
* Ideal references at the string's ends, so the figure is the string's own:
* 73 of 146 equal units between the taps give 0.9 V x 72/146 = 0.44384 V.
* Signoff's LVS compares no resistor bodies, so this row is what holds the
* drawn units to one length.

vrefp vrefp 0     1.20
vrefn vrefn 0     0.30
xdut  vrefp vrefn vcm tapp tapn 0 refdiv

.control
op
let tap_err_mv = 1e3*(v(tapp) - v(tapn) - 0.4438)
let vcm_err_mv = 1e3*(v(vcm) - 0.75)
let string_ua = -1e6*i(vrefp)
echo "tap_err_mv = $&tap_err_mv"
echo "vcm_err_mv = $&vcm_err_mv"
echo "string_ua = $&string_ua"
.endc
.end
