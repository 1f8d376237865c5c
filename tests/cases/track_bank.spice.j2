* track_bank: time constant of the bank's tracking path from vin to vss

* ----------------------------------------------------------------------------
* Supply and reset level
* ----------------------------------------------------------------------------
vdd   vdd 0  {vdd}
vr    vr  0  {{ bank.reset_level_v }}

* ----------------------------------------------------------------------------
* Tracking bank
* ----------------------------------------------------------------------------
* vin drives CH and CH' in series through its 1 kohm source, S1, Seq and S1'
* with S2 and S2' open. Each input steps by 10 mV at 2 ns.
*
* A 100 Mohm bleed from x and y to vr sets the floating island for the
* operating point and acts over milliseconds, far beyond the run. A weaker
* bleed lets the junctions' gmin pull x and y hundreds of mV below vr.
*
* A switch given in ohms is placed as a resistor, and a capacitance of
* 0 pF is left out.
{% set s1 = bank.switches.s1 %}
{% for name, level in levels %}

* vin at {{ level }} V
vlev_{{ name }}  lev_{{ name }} 0 {{ level }}
vstep_{{ name }} vin_{{ name }} lev_{{ name }} pulse(0 10m 2n 10p 10p 1 2)
rsrc_{{ name }}  vin_{{ name }} s_{{ name }} 1k
{% if s1.ohm is defined %}
rs1_{{ name }}   s_{{ name }} a_{{ name }} {{ s1.ohm }}
{% else %}
es1_{{ name }}   g_{{ name }} s_{{ name }} vdd 0 1
xns1_{{ name }}  a_{{ name }} g_{{ name }} s_{{ name }} 0 {{ s1.n.model }} w={{ s1.n.w }} l={{ s1.n.l }} nf={{ s1.n.nf }}
{% endif %}
{% if bank.a_parasitic_pf > 0 %}
ca_{{ name }}    a_{{ name }} 0 {{ bank.a_parasitic_pf }}p
{% endif %}
ch_{{ name }}    a_{{ name }} x_{{ name }} {{ bank.ch_pf }}p
{% if bank.x_parasitic_pf > 0 %}
cx_{{ name }}    x_{{ name }} 0 {{ bank.x_parasitic_pf }}p
{% endif %}
rbx_{{ name }}   x_{{ name }} vr 100meg
{% if bank.switches.seq.ohm is defined %}
rseq_{{ name }}  x_{{ name }} y_{{ name }} {{ bank.switches.seq.ohm }}
{% else %}
{{ cmos("seq_" ~ name, "seq", "x_" ~ name, "y_" ~ name) }}
{% endif %}
{% if bank.x_parasitic_pf > 0 %}
cy_{{ name }}    y_{{ name }} 0 {{ bank.x_parasitic_pf }}p
{% endif %}
rby_{{ name }}   y_{{ name }} vr 100meg
chp_{{ name }}   y_{{ name }} b_{{ name }} {{ bank.ch_prime_pf }}p
{% if bank.a_parasitic_pf > 0 %}
cb_{{ name }}    b_{{ name }} 0 {{ bank.a_parasitic_pf }}p
{% endif %}
{% if bank.switches.s1_prime.ohm is defined %}
rs1p_{{ name }}  b_{{ name }} 0 {{ bank.switches.s1_prime.ohm }}
{% else %}
{{ nmos("s1p_" ~ name, "s1_prime", "b_" ~ name, "0") }}
{% endif %}
{% endfor %}

.control
set num_threads=1
tran 5p 100n 0 5p

* The time constant is the time for the voltage across CH and CH' to settle
* within 1 % of the step, over ln 100, counted from the middle of the step's
* edge. Seq is sized at vr, so x and y must start there.
{% for name, level in levels %}
let drift = abs(v(x_{{ name }})[0] - {{ bank.reset_level_v }}) + abs(v(y_{{ name }})[0] - {{ bank.reset_level_v }})
if drift > 1m
  echo "error: x or y starts more than 1 mV from vr at vin {{ level }} V"
end
let across = v(a_{{ name }}) - v(x_{{ name }}) + v(y_{{ name }}) - v(b_{{ name }})
let error = abs((across[0] + 10m - across) / 10m)
let left = error[length(error) - 1]
if left > 1m
  echo "error: vin at {{ level }} V is still 0.1 % from the step at the end of the run"
end
meas tran settled_{{ name }} when error=0.01 fall=last
let tau = 1e9 * (settled_{{ name }} - 2.005n) / 4.605170186
echo "tau_ns = $&tau"
{% endfor %}
.endc

.end
