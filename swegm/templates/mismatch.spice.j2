{% if group is defined %}
* mismatch pairs of {{ group.model }}, W/L {{ group.w }}/{{ group.l }} um, nf = {{ group.nf }}, at {{ process }}, {{ temperature }} C
.option seed={{ group.seed }}
{{ header }}
{% set size = "w=" ~ group.w ~ "  l=" ~ group.l ~ "  nf=" ~ group.nf %}
vd  d  0  {{ group.sign * drain }}

* ----------------------------------------------------------------------------
* Reference diode and device at {{ group.current }} A
* ----------------------------------------------------------------------------
* The kit's models use mult only to scale the mismatch draw, so mult={{ reference }}
* leaves these two nominal at the current of one device.
i_r  k_r  0  {{ -group.sign * group.current }}
xk_r  k_r  k_r  0  0  {{ group.model }}  {{ size }}  mult={{ reference }}
eg  g  0  k_r  0  1
vm_r  d  m_r  0
xm_r  m_r  g  0  0  {{ group.model }}  {{ size }}  mult={{ reference }}
.save v(k_r)

* ----------------------------------------------------------------------------
* Pairs, diodes at the current and devices at the nominal VGS
* ----------------------------------------------------------------------------
{% for pair in range(pairs) %}
{% for side in ("a", "b") %}
i_{{ pair }}{{ side }}  k_{{ pair }}{{ side }}  0  {{ -group.sign * group.current }}
xk_{{ pair }}{{ side }}  k_{{ pair }}{{ side }}  k_{{ pair }}{{ side }}  0  0  {{ group.model }}  {{ size }}
vm_{{ pair }}{{ side }}  d  m_{{ pair }}{{ side }}  0
xm_{{ pair }}{{ side }}  m_{{ pair }}{{ side }}  g  0  0  {{ group.model }}  {{ size }}
{% endfor %}
.save v(k_{{ pair }}a) v(k_{{ pair }}b) i(vm_{{ pair }}a) i(vm_{{ pair }}b)
{% endfor %}
.end
{% else %}
* mismatch pairs of {{ groups | map(attribute="model") | unique | join(" and ") }} at {{ process }}, {{ temperature }} C
.control
{% for group in groups %}
* ----------------------------------------------------------------------------
* {{ group.model }}, W/L {{ group.w }}/{{ group.l }} um
* ----------------------------------------------------------------------------
source {{ group.circuit }}
op
let vgs_{{ group.name }} = v(k_r)
let gm_id_{{ group.name }} = @m.xm_r.m{{ group.model }}[gm] / @m.xm_r.m{{ group.model }}[id]
print vgs_{{ group.name }} gm_id_{{ group.name }}
write {{ group.raw }}
remcirc

{% endfor %}
.endc
.end
{% endif %}
