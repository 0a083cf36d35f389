* ota_offset.sp  Input-referred offset of the OTA alone
* The testbench of ota_gain.sp (ota_testbench.inc): every latch of the
* register held released and the CMFB replaced by its ideal level shift.
* A coarse dc sweep finds where the outputs cross and a fine sweep the
* differential input that balances them. Only the dc sweeps run, so that
* a split Monte Carlo by device group costs a few seconds a sample; no
* row uses it.

.include ota_testbench.inc

.control
set num_threads=1
dc Vdp -40m 40m 0.5m
let vod = v(outp) - v(outn)
meas dc crossing when vod=0
let fine_lo = crossing - 1m
let fine_hi = crossing + 1m
dc Vdp $&fine_lo $&fine_hi 5u
let vod = v(outp) - v(outn)
meas dc offset_0v60 when vod=0
let offset = offset_0v60*1e3
echo "offset_mv = $&offset"
.endc

.end
