* hold_noise: output noise of sh_ota in the hold loop at vout 0.9 V
{% set vr = bank.reset_level_v %}
{% set level = dict(levels).mid %}

* ----------------------------------------------------------------------------
* Supply, reset level and input
* ----------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vr    vr   0  {{ vr }}
vin   vin  0  dc {{ level }} ac 1

* ----------------------------------------------------------------------------
* Holding bank
* ----------------------------------------------------------------------------
xota  vdd 0 inp inn vout sh_ota
cl    vout 0 {{ bank.load_pf }}p
{{ cmos("s3_a", "s3", "vout", "a_a") }}
{{ nmos("s3p_a", "s3_prime", "b_a", "0") }}
{{ cmos("s4_a", "s4", "x_a", "inn") }}
{{ cmos("s4p_a", "s4", "y_a", "inp") }}
ch_a   a_a  x_a  {{ bank.ch_pf }}p
chp_a  b_a  y_a  {{ bank.ch_prime_pf }}p
ca_a   a_a  0    {{ bank.a_parasitic_pf }}p
cb_a   b_a  0    {{ bank.a_parasitic_pf }}p
cx_a   x_a  0    {{ bank.x_parasitic_pf }}p
cy_a   y_a  0    {{ bank.x_parasitic_pf }}p

* ----------------------------------------------------------------------------
* Tracking bank
* ----------------------------------------------------------------------------
* Its S3, S4 and S4' are open and load vout, inn and inp with their
* junctions. Their far sides sit on the levels of the tracking bank.
{% for label, name, drain, source in (("s3_b", "s3", "vout", "vin"), ("s4_b", "s4", "vr", "inn"),
                                      ("s4p_b", "s4", "vr", "inp")) %}
{% set entry = bank.switches[name] %}
xn{{ label }}  {{ drain }} 0   {{ source }} 0   {{ entry.n.model }} w={{ entry.n.w }} l={{ entry.n.l }} nf={{ entry.n.nf }}
{% if entry.p is defined %}
xp{{ label }}  {{ drain }} vdd {{ source }} vdd {{ entry.p.model }} w={{ entry.p.w }} l={{ entry.p.l }} nf={{ entry.p.nf }}
{% endif %}
{% endfor %}

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* A noiseless servo sets x, and so vout, through a choke, and y takes vr
* the same way. The chokes are 1 PH so that the servo's path stays below
* 1 % of the loop's feedback down to 1 Hz. The servo is clamped to 0.3 V
* about vr, because a linear servo starts the operating point far outside
* the rails.
es     s    0    vol='{{ vr }} + 0.3 * tanh(200 * (v(vout) - {{ level }}))'
ls     s    x_a  1e15
ly     vr   y_a  1e15

* ----------------------------------------------------------------------------
* Noise at vout
* ----------------------------------------------------------------------------
* Every band ends at 10 MHz, over 20 times the loop's crossing. Above it,
* the thermal noise of S3, S4 and the output devices rolls off only near
* the switches' own poles, hundreds of megahertz up, which the band to
* 1 GHz shows. The band from 10 kHz leaves out the flicker noise of the
* kit's models.
.control
set num_threads=1
op
let missed = abs(v(vout) - {{ level }})
if missed > 1e-3
  echo "error: servo left vout more than 1 mV from {{ level }} V"
else
  noise v(vout) vin dec 20 1 10meg
  let wide = 1e6 * noise2.onoise_total
  echo "noise_1hz_uv = $&wide"
  noise v(vout) vin dec 20 10k 10meg
  let thermal = 1e6 * noise4.onoise_total
  echo "noise_10khz_uv = $&thermal"
  noise v(vout) vin dec 20 10k 1g
  let high = 1e6 * noise6.onoise_total
  echo "noise_1ghz_uv = $&high"
end
.endc

.end
