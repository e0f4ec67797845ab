* sweep: small-signal gm, static supply current and the Iod sweep of sinh_gm and tanh_gm
* Each cell has its own supply source, so its whole current is read there,
* the pin current of its bias included.

vdds vdds 0 {vdd}
vddt vddt 0 {vdd}
ibs vdds ibs 1.25n
ibt vddt ibt 1.25n

xs vdds 0 ibs sp sn sop son svcm sinh_gm
xt vddt 0 ibt tp tn top ton tvcm tanh_gm

* inputs about each cell's own common-mode line
vid vid 0 0
esp sp svcm vid 0 0.5
esn sn svcm vid 0 -0.5
etp tp tvcm vid 0 0.5
etn tn tvcm vid 0 -0.5

* outputs held at half the supply
vsop sop 0 {vdd/2}
vson son 0 {vdd/2}
vtop top 0 {vdd/2}
vton ton 0 {vdd/2}

* The sign-off command runs ngspice in its HSPICE compatibility mode, where the first Newton attempt at
* each operating point fails and gmin stepping follows. noopiter goes to gmin stepping at once, which
* takes a third less time. The printed figures moved only in their sixth digit, and tanh_error_at_mv
* swapped sign at ss_85 and ff_85, where the errors at -150 and +150 mV tie.
.option noopiter

.control
op
let static_s = -i(vdds)
let static_t = -i(vddt)
let static_ratio = static_s / static_t
let static_sinh_na = static_s * 1e9
let static_tanh_na = static_t * 1e9
echo "static_sinh_na = $&static_sinh_na"
echo "static_tanh_na = $&static_tanh_na"
echo "static_ratio = $&static_ratio"
dc vid -150m 150m 1m
let iod_s = (i(vsop) - i(vson)) / 2
let iod_t = (i(vtop) - i(vton)) / 2
let gm_s = (iod_s[151] - iod_s[149]) / 2m
let gm_t = (iod_t[151] - iod_t[149]) / 2m
let gm_ratio = gm_s / gm_t
let gm_sinh_ns = gm_s * 1e9
let gm_tanh_ns = gm_t * 1e9
echo "gm_sinh_ns = $&gm_sinh_ns"
echo "gm_tanh_ns = $&gm_tanh_ns"
echo "gm_ratio = $&gm_ratio"
* the whole sweep, for the large-signal comparison
set wr_singlescale
set wr_vecnames
wrdata iod.txt iod_s iod_t
.endc
.end
