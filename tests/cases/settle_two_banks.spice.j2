* settle_two_banks: time for vout to settle within 1 mV after the bank swap
{% set tick = 156.25 %}
{% set period = 32 * tick %}
{% set swap = period + 5 %}
{% set stop = period + bank.get("hold_ns", 11000) %}
{% set start = dict(levels).mid %}
{% set vr = bank.reset_level_v %}

* ----------------------------------------------------------------------------
* Supply and reset level
* ----------------------------------------------------------------------------
vdd    vdd      0  {vdd}
vr     vr       0  {{ vr }}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Bank A holds from the start and is released at the end of the period.
* Bank B tracks through the period, samples at tick 28 and holds from the
* swap to the end of the run, 11 us unless the bank sets hold_ns. Seq
* opens 5 ns after S2 and S2', and phi2 of B rises 5 ns after phi2 of A
* falls. The phases are logic levels of 0 and 1 V, and the gates of the
* kit switches swing from 0 to vdd.
vp1a   phi1_a   0  0
vp1aa  phi1a_a  0  0
vpeqa  seq_a    0  0
vp2a   phi2_a   0  pwl(0 1 {{ period }}n 1 {{ period + 1 }}n 0)
vp1b   phi1_b   0  pwl(0 0 {{ tick }}n 0 {{ tick + 1 }}n 1 {{ 30 * tick }}n 1 {{ 30 * tick + 1 }}n 0)
vp1ab  phi1a_b  0  pwl(0 0 {{ tick }}n 0 {{ tick + 1 }}n 1 {{ 28 * tick }}n 1 {{ 28 * tick + 1 }}n 0)
vpeqb  seq_b    0  pwl(0 0 {{ tick }}n 0 {{ tick + 1 }}n 1 {{ 28 * tick + 5 }}n 1 {{ 28 * tick + 6 }}n 0)
vp2b   phi2_b   0  pwl(0 0 {{ swap }}n 0 {{ swap + 1 }}n 1)
{% for side in ("a", "b") %}
egn2{{ side }}  gn2_{{ side }}    0  phi2_{{ side }}  0  {vdd}
egp2{{ side }}  gp2_{{ side }}    0  vdd     gn2_{{ side }}  1
{% endfor %}

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* S1, S1', S2, S2' and Seq are ideal. Their resistance only has to settle
* the tracking within nanoseconds.
.model ideal sw(vt=0.5 vh=0 ron=100 roff=1e13)
{% for name in ("s3", "s3_prime", "s4") if bank.switches[name].ohm is defined %}
.model ideal_{{ name }} sw(vt=0.5 vh=0 ron={{ bank.switches[name].ohm }} roff=1e13)
{% endfor %}
{% macro fet(name, part, drain, gate, source, body) %}
{{ name }}  {{ drain }} {{ gate }} {{ source }} {{ body }} {{ part.model }} w={{ part.w }} l={{ part.l }} nf={{ part.nf }}
{% endmacro %}
{% macro hold_switch(label, name, drain, source, side) %}
{% set entry = bank.switches[name] %}
{% if entry.ohm is defined %}
s{{ label }}  {{ drain }} {{ source }} phi2_{{ side }} 0 ideal_{{ name }}
{% else %}
{{ fet("xn" ~ label, entry.n, drain, "gn2_" ~ side, source, "0") -}}
{% if entry.p is defined %}
{{ fet("xp" ~ label, entry.p, drain, "gp2_" ~ side, source, "vdd") -}}
{% endif %}
{% endif %}
{% endmacro %}
{% macro bank_of(side, name) %}
{% set a = "a" ~ side ~ "_" ~ name %}
{% set b = "b" ~ side ~ "_" ~ name %}
{% set x = "x" ~ side ~ "_" ~ name %}
{% set y = "y" ~ side ~ "_" ~ name %}
s1{{ side }}_{{ name }}    vin_{{ name }} {{ a }} phi1_{{ side }} 0 ideal
s1p{{ side }}_{{ name }}   {{ b }} 0 phi1_{{ side }} 0 ideal
s2{{ side }}_{{ name }}    {{ x }} vr phi1a_{{ side }} 0 ideal
s2p{{ side }}_{{ name }}   {{ y }} vr phi1a_{{ side }} 0 ideal
seq{{ side }}_{{ name }}   {{ x }} {{ y }} seq_{{ side }} 0 ideal
{{ hold_switch("s3" ~ side ~ "_" ~ name, "s3", "vout_" ~ name, a, side) -}}
{{ hold_switch("s3p" ~ side ~ "_" ~ name, "s3_prime", b, "0", side) -}}
{{ hold_switch("s4" ~ side ~ "_" ~ name, "s4", x, "inn_" ~ name, side) -}}
{{ hold_switch("s4p" ~ side ~ "_" ~ name, "s4", y, "inp_" ~ name, side) -}}
ch{{ side }}_{{ name }}    {{ a }} {{ x }} {{ bank.ch_pf }}p
chp{{ side }}_{{ name }}   {{ b }} {{ y }} {{ bank.ch_prime_pf }}p
ca{{ side }}_{{ name }}    {{ a }} 0 {{ bank.a_parasitic_pf }}p
cb{{ side }}_{{ name }}    {{ b }} 0 {{ bank.a_parasitic_pf }}p
cx{{ side }}_{{ name }}    {{ x }} 0 {{ bank.x_parasitic_pf }}p
cy{{ side }}_{{ name }}    {{ y }} 0 {{ bank.x_parasitic_pf }}p
{% endmacro %}

* ----------------------------------------------------------------------------
* Two banks around sh_ota, one circuit for each step
* ----------------------------------------------------------------------------
* Bank A starts in its hold with vout at {{ start }} V and x and y at vr, set
* by .ic, so its sample needs no period of its own. The input sits at the
* new level from the start.
{% for name, level in levels if name != "mid" %}

* {{ start }} V to {{ level }} V
vsrc_{{ name }}   src_{{ name }} 0 {{ level }}
rsrc_{{ name }}   src_{{ name }} vin_{{ name }} 1k
xota_{{ name }}   vdd 0 inp_{{ name }} inn_{{ name }} vout_{{ name }} sh_ota
cl_{{ name }}     vout_{{ name }} 0 {{ bank.load_pf }}p
{{ bank_of("a", name) }}
{{ bank_of("b", name) }}
.ic v(vout_{{ name }})={{ start }} v(xa_{{ name }})={{ vr }} v(ya_{{ name }})={{ vr }}
{% endfor %}

.tran 2n {{ stop }}n 0 20n

* ----------------------------------------------------------------------------
* Settling from the swap
* ----------------------------------------------------------------------------
* The final value is the mean of the last 0.5 us. It must move by less than
* 0.1 mV over the last 2 us, or the crossing of 1 mV would be read against
* a value that is still settling.
.control
set num_threads=1
run
{% for name, level in levels if name != "mid" %}

meas tran start_{{ name }} find v(vout_{{ name }}) at={{ period }}n
meas tran earlier_{{ name }} avg v(vout_{{ name }}) from={{ stop - 2500 }}n to={{ stop - 2000 }}n
meas tran final_{{ name }} avg v(vout_{{ name }}) from={{ stop - 500 }}n to={{ stop }}n
let error_{{ name }} = abs(v(vout_{{ name }}) - final_{{ name }})
meas tran last_{{ name }} when error_{{ name }}=1m fall=last from={{ swap }}n
let settling = (last_{{ name }} - {{ swap }}n) * 1e9
let drift = abs(final_{{ name }} - earlier_{{ name }})
if drift > 1e-4
  echo "error: vout_{{ name }} still moves at the end of the run"
end
echo "start_{{ name }}_v = $&start_{{ name }}"
echo "final_{{ name }}_v = $&final_{{ name }}"
echo "settling_{{ name }}_ns = $&settling"
{% endfor %}
.endc

.end
