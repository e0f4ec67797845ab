{#- Device macros shared by the cell templates -#}
{% macro nfet(name, d, g, s, w, l, m=1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} vss sky130_fd_pr__nfet_01v8_lvt w={{ w }} l={{ l }}{% if m > 1 %} m={{ m }}{% endif %}
{%- endmacro %}

{% macro pfet(name, d, g, s, w, l, m=1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} vdd sky130_fd_pr__pfet_01v8_lvt w={{ w }} l={{ l }}{% if m > 1 %} m={{ m }}{% endif %}
{%- endmacro %}

{#- A chain is one diffusion strip with several gates in series on one net,
    listed from drain to source. Its inner nodes stay private to the chain,
    so parallel chains are written out one by one rather than with m. -#}
{% macro chain(kind, name, d, g, s, segments) -%}
{% set count = segments | length -%}
{% for w, l in segments -%}
{% set upper = d if loop.first else name | lower ~ '_' ~ loop.index0 -%}
{% set lower = s if loop.last else name | lower ~ '_' ~ loop.index -%}
{% if kind == 'n' -%}
{{ nfet(name ~ '_' ~ loop.index, upper, g, lower, w, l) }}
{% else -%}
{{ pfet(name ~ '_' ~ loop.index, upper, g, lower, w, l) }}
{% endif -%}
{% endfor -%}
{%- endmacro %}

{#- nfet mirror unit: a long device under a short one on the same gate,
    which holds the long device's drain near its source and so keeps the
    copy ratio flat over the copy's drain voltage -#}
{% macro nunit(name, d, g, n) -%}
{{ chain('n', name, d, g, 'vss', [[n.w, n.l_top], [n.w, n.l]]) }}
{%- endmacro %}

{#- Bias block: the pin current sets the nfet gate line, and a replica of the
    input pair on a long pfet stack sets the input common-mode line vcm -#}
{% macro bias(s) -%}
* bias
{{ nunit('MN0', 'ibias', 'ibias', s.nunit) }}
{% for i in range(s.replica_units) -%}
{{ nunit('MN1' ~ 'abcdefgh'[i], 'vcm', 'ibias', s.nunit) }}
{% endfor -%}
{{ pfet('MR', 'vcm', 'vcm', 'sr', s.replica.w, s.replica.l, s.replica_units) }}
{{ chain('p', 'MPA', 'sr', 'vcm', 'vdd', [[s.stack.w, s.stack.l]] * s.stack.count) }}
{%- endmacro %}
