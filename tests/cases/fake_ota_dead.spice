* ----------------------------------------------------------------------------
* fake_ota_dead.spice: OTA model whose bias never starts
* ----------------------------------------------------------------------------
.subckt sh_ota vdd vss inp inn out
rleak out vss 1t
.ends sh_ota
