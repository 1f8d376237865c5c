* ----------------------------------------------------------------------------
* fake_ota_tail.spice: tail that comes on 15 us after the supply
* ----------------------------------------------------------------------------
* The clock node counts 1 V a microsecond once the supply passes 1.5 V. The
* tail comes on 15 us later and then grows by 0.1 uA a microsecond, so the
* current read gives the read instant within 0.1 us.
.subckt sh_ota vdd vss inp inn out
bclock vss clock i = '(v(vdd, vss) > 1.5 ? 1u : 0)'
cclock clock vss 1p
rclock clock vss 1t
btail  vss out i = '0.1u * max(v(clock, vss) - 15, 0) * (v(inp, inn) > 0 ? 1 : -1)'
.ends sh_ota
