* gate_ac: Cgs and Cgd of {{ model }} from AC gate currents at {{ frequency }} Hz
{{ header }}
* ----------------------------------------------------------------------------
* Devices driven at the source and at the drain, one pair for each VGS
* ----------------------------------------------------------------------------
* Every device sits at VDS {{ vds }} V and VSB 0 with AC 1 V on one terminal
* only, so its gate current gives the capacitance of that terminal to the
* gate with overlap included.
{% for vgs in gates %}
{% set index = loop.index0 %}
{% for terminal in ("s", "d") %}
vg_{{ terminal }}{{ index }}  g_{{ terminal }}{{ index }}  0  dc {{ sign * vgs }}
vd_{{ terminal }}{{ index }}  d_{{ terminal }}{{ index }}  0  dc {{ sign * vds }}{{ "  ac 1" if terminal == "d" else "" }}
vs_{{ terminal }}{{ index }}  s_{{ terminal }}{{ index }}  0  dc 0{{ "  ac 1" if terminal == "s" else "" }}
xm_{{ terminal }}{{ index }}  d_{{ terminal }}{{ index }}  g_{{ terminal }}{{ index }}  s_{{ terminal }}{{ index }}  0  {{ model }}  w={{ width }}  l={{ length }}  nf=1  ad={{ diffusion.ad }}  as={{ diffusion.as }}  pd={{ diffusion.pd }}  ps={{ diffusion.ps }}
{% endfor %}

{% endfor %}
.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for vgs in gates %}
let cgs_{{ loop.index0 }} = imag(i(vg_s{{ loop.index0 }})) / (2 * pi * {{ frequency }})
let cgd_{{ loop.index0 }} = imag(i(vg_d{{ loop.index0 }})) / (2 * pi * {{ frequency }})
print cgs_{{ loop.index0 }} cgd_{{ loop.index0 }}
{% endfor %}
.endc
.end
