bias_offset: offset of the scl_bias replica drop from 0.25 VDD

.csparam vsupply={vdd}

* run the bias cell alone, with VBN unloaded
VDD vdd 0 {vdd}
XBIAS vbn vdd 0 scl_bias

.control
set num_threads=1
op

* split the offset into the amplifier's part and the divider's part, which add up to it
let replica_drop_v = vsupply - v(xbias.rep)
let offset_mv = (replica_drop_v - 0.25 * vsupply) * 1e3
let amplifier_mv = (v(xbias.vref) - v(xbias.rep)) * 1e3
let divider_mv = (0.75 * vsupply - v(xbias.vref)) * 1e3
echo "replica_drop_v = $&replica_drop_v"
echo "offset_mv = $&offset_mv"
echo "amplifier_mv = $&amplifier_mv"
echo "divider_mv = $&divider_mv"
.endc

.end
