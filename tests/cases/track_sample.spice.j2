* track_sample: time constant of vin through S1 onto CH, x held by sh_ota

* ----------------------------------------------------------------------------
* Supply and reset level
* ----------------------------------------------------------------------------
vdd   vdd 0  {vdd}
vr    vr  0  {{ bank.reset_level_v }}

* ----------------------------------------------------------------------------
* Sample mode
* ----------------------------------------------------------------------------
* sh_ota holds x at vr in unity gain, out tied to inn, while S1 drives a from
* vin. out carries the load of vout as in every phase. Each input steps by
* 10 mV at 10 ns, small enough to keep the OTA out of slewing.
*
* A switch given in ohms is placed as a resistor, and a capacitance of
* 0 pF is left out.
{% set s1 = bank.switches.s1 %}
{% for name, level in levels %}

* vin at {{ level }} V
vlev_{{ name }}  lev_{{ name }} 0 {{ level }}
vstep_{{ name }} vin_{{ name }} lev_{{ name }} pulse(0 10m 10n 10p 10p 1 2)
{% if s1.ohm is defined %}
rs1_{{ name }}   vin_{{ name }} a_{{ name }} {{ s1.ohm }}
{% else %}
es1_{{ name }}   g_{{ name }} vin_{{ name }} vdd 0 1
xns1_{{ name }}  a_{{ name }} g_{{ name }} vin_{{ name }} 0 {{ s1.n.model }} w={{ s1.n.w }} l={{ s1.n.l }} nf={{ s1.n.nf }}
{% endif %}
{% if bank.a_parasitic_pf > 0 %}
ca_{{ name }}    a_{{ name }} 0 {{ bank.a_parasitic_pf }}p
{% endif %}
ch_{{ name }}    a_{{ name }} x_{{ name }} {{ bank.ch_pf }}p
{% if bank.x_parasitic_pf > 0 %}
cx_{{ name }}    x_{{ name }} 0 {{ bank.x_parasitic_pf }}p
{% endif %}
x{{ name }}      vdd 0 vr x_{{ name }} x_{{ name }} sh_ota
{% if bank.load_pf > 0 %}
cl_{{ name }}    x_{{ name }} 0 {{ bank.load_pf }}p
{% endif %}
{% endfor %}

.control
set num_threads=1
tran 1n 10u 0 1n

* The time constant is the time for the voltage across CH to settle within
* 1 % of the step, over ln 100, counted from the middle of the step's edge.
* The response of sh_ota can ring, so the last crossing counts and the
* error must be gone by the end of the run.
{% for name, level in levels %}
let held = abs(v(x_{{ name }})[0] - {{ bank.reset_level_v }})
if held > 10m
  echo "error: sh_ota holds x more than 10 mV from vr at vin {{ level }} V"
end
let across = v(a_{{ name }}) - v(x_{{ name }})
let error = abs((across[0] + 10m - across) / 10m)
let left = error[length(error) - 1]
if left > 1m
  echo "error: vin at {{ level }} V is still 0.1 % from the step at the end of the run"
end
meas tran settled_{{ name }} when error=0.01 fall=last
let tau = 1e9 * (settled_{{ name }} - 10.005n) / 4.605170186
echo "tau_ns = $&tau"
{% endfor %}
.endc

.end
