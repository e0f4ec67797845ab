{% import 'devices.j2' as d with context -%}
* {{ banner }}
* Class-A tanh transconductor: pfet pair, IB1 = {{ s.ib1_na }} nA, pin current {{ s.ibias_na }} nA
.subckt tanh_gm vdd vss ibias inp inn outp outn vcm
{{ d.bias(s) }}
* tail
{% for i in range(s.tail_chains) -%}
{{ d.chain('p', 'MT' ~ i, 'st', 'vcm', 'vdd', [[s.stack.w, s.stack.l]] * s.stack.count) }}
{% endfor -%}
* pair
{{ d.pfet('MP1', 'outp', 'inn', 'st', s.unit.w, s.unit.l, s.pair_units) }}
{{ d.pfet('MP2', 'outn', 'inp', 'st', s.unit.w, s.unit.l, s.pair_units) }}
* loads
{% for i in range(s.load_units) -%}
{{ d.nunit('MLP' ~ i, 'outp', 'ibias', s.nunit) }}
{{ d.nunit('MLN' ~ i, 'outn', 'ibias', s.nunit) }}
{% endfor -%}
.ends tanh_gm
