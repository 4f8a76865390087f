* vmax_device.inc: a device's largest terminal-pair peak into the bench's running maximum, p1db_bench.spice
* (control lines, inlined by flow/corners.tcl; row trsw_vmax_ratio = vworst / 1.65 V)
* in:  pk (the device's largest pair peak, V); state: vworst (the largest over the devices and tones so far,
*      started at 0)
* Held on unequal inputs in both orders by tests/cases/reduce_rows.spice (make test-measure).
if pk > vworst
  let vworst = pk
end
