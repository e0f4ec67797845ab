{% import 'devices.j2' as d with context -%}
* {{ banner }}
* Class-AB sinh transconductor: two exponential pairs, IB2 = {{ s.ib2_na }} nA, pin current {{ s.ibias_na }} nA
.subckt sinh_gm vdd vss ibias inp inn outp outn vcm
{{ d.bias(s) }}
{% for half, ref_gate, out_gate, out in [('A', 'inp', 'inn', 'outp'), ('B', 'inn', 'inp', 'outn')] -%}
{% set src = 's' ~ half | lower -%}
{% set loop_node = 'd' ~ half | lower -%}
* exponential pair {{ half }}
{{ d.pfet('M' ~ half ~ '1', loop_node, ref_gate, src, s.unit.w, s.unit.l) }}
{{ d.pfet('M' ~ half ~ '2', out, out_gate, src, s.unit.w, s.unit.l, s.output_units) }}
{{ d.pfet('MF' ~ half, src, loop_node, 'vdd', s.feedback.w, s.feedback.l) }}
{% for i in range(s.sink_units) -%}
{{ d.nunit('MN' ~ half ~ 'abcdefgh'[i], loop_node, 'ibias', s.nunit) }}
{% endfor -%}
{% endfor -%}
.ends sinh_gm
