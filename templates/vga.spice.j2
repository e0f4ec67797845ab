{% import 'devices.j2' as d with context -%}
* {{ banner }}
* Current-mode VGA: class-AB translinear multiplier with a 4-bit gain DAC, IB2 = {{ s.ib2_na }} nA, h = {{ '%.4g' % s.h_na }} nA
{% if s.study_switches | default(false) %}
* ideal switches of the start-up study, controlled by the bench's awake and sleep nodes
.global awake sleep{% for node in s.study_precharge | default([]) %} pre_{{ node }}{% endfor %}{% if s.study_precharge | default([]) %} boost{% endif %}
.model study_switch sw vt=0.5 vh=0 ron=1k roff=1e16
{% endif %}
{#- One translinear cell: two exponential pairs, each reference held at its sink current by a local loop
    whose supply pfet is driven from the reference's drain, directly or through a pfet level shift.
    A cell with boost supplies switches that many more supply pfets in beside each one at code 0, and a
    cell with bit supplies switches one more in with each of the gain bits named.
    Half A has its reference on gp and its output on gn, half B the reverse, so oa rises and ob falls
    with gp - gn. The study's ideal sleep switches, when asked for, isolate each pair's source and
    drains. -#}
{#- n pfet units side by side, each its own instance so that each draws its own mismatch -#}
{% macro punits(name, drain, gate, source, unit, count) -%}
{% for i in range(unit.fingers * count) -%}
{{ d.pfet(name ~ '_' ~ i, drain, gate, source, unit.w, unit.l) }}
{% endfor -%}
{%- endmacro %}

{#- a supply pfet or switch: one device, or count segments in series on one gate (count may differ per half) -#}
{% macro supply(name, drain, gate, source, device, half) -%}
{% set count = device.count | default(1) -%}
{% set count = count[half] if count is mapping else count -%}
{% if count == 1 -%}
{{ d.pfet(name, drain, gate, source, device.w, device.l) }}
{%- else -%}
{{ d.chain('p', name, drain, gate, source, [[device.w, device.l]] * count) | trim }}
{%- endif -%}
{%- endmacro %}

{% macro cell(name, c) -%}
{% set sw = s.study_switches | default(false) -%}
.subckt vga_{{ name }} vdd vss gp gn da db oa ob{% if c.split %} oc{% endif %} pb{% if c.boost_supply %} z0b{% endif %}{% for b in c.bit_supply %} g{{ b.bit }}b{% endfor %}
{% for half, ref_gate, out_gate, out in [('a', 'gp', 'gn', 'oa'), ('b', 'gn', 'gp', 'ob')] -%}
* half {{ half }}
{# inner drains (r, q, c) of the switched arrangement, each named apart from the port it joins in sleep -#}
{% set drains = [('r' ~ half, 'd' ~ half), ('q' ~ half, out)] + ([('c' ~ half, 'oc')] if c.split and half == 'b' else []) -%}
{% set top = 'v' ~ half if sw else 'vdd' -%}
{{ punits('MR' ~ half, drains[0][0] if sw else drains[0][1], ref_gate, 's' ~ half, c.unit, c.reference) }}
{{ punits('MO' ~ half, drains[1][0] if sw else drains[1][1], out_gate, 's' ~ half, c.unit, c.output) }}
{% if c.split and half == 'b' -%}
{{ punits('MO' ~ half ~ 'c', drains[2][0] if sw else drains[2][1], out_gate, 's' ~ half, c.unit, c.split) }}
{% endif -%}
{% if sw -%}
S{{ half }}v vdd {{ top }} awake 0 study_switch
{% for inner, outer in drains -%}
S{{ half }}{{ inner }} {{ inner }} {{ outer }} awake 0 study_switch
{% endfor -%}
{% endif -%}
{% if c.shift -%}
{{ d.pfet('MS' ~ half, 's' ~ half, 'g' ~ half, top, c.supply.w, c.supply.l) }}
{{ d.pfet('ML' ~ half, 'vss', 'd' ~ half, 'g' ~ half, c.shift.w, c.shift.l) }}
{{ d.pfet('MB' ~ half, 'g' ~ half, 'pb', 'vdd', c.shift_bias.w, c.shift_bias.l) }}
{% else -%}
{{ supply('MS' ~ half, 's' ~ half, 'd' ~ half, top, c.supply, half) }}
{% endif -%}
{% if c.boost_supply -%}
{{ supply('MZ' ~ half, 'z' ~ half, 'z0b', top, s.switch, half) }}
{% for i in range(c.boost_supply) -%}
{{ supply('MS' ~ half ~ '_' ~ i, 's' ~ half, 'd' ~ half, 'z' ~ half, c.supply, half) }}
{% endfor -%}
{% endif -%}
{% for b in c.bit_supply if half in b.halves | default('ab') -%}
{{ supply('MW' ~ half ~ b.bit, 'w' ~ half ~ b.bit, 'g' ~ b.bit ~ 'b', top, b.switch, half) }}
{{ supply('MS' ~ half ~ 'g' ~ b.bit, 's' ~ half, 'd' ~ half, 'w' ~ half ~ b.bit, b, half) }}
{% endfor -%}
{{ d.pfet('MC' ~ half, 'vdd', 'd' ~ half, 'vdd', c.cap.w, c.cap.l) }}
{% endfor -%}
.ends vga_{{ name }}
{%- endmacro %}

{#- n copies of the nfet unit from one gate line, drains on one node -#}
{% macro units(prefix, drain, gate, count, unit) -%}
{% for i in range(count) -%}
{{ d.nunit(prefix ~ '_' ~ i, drain, gate, unit) }}
{% endfor -%}
{%- endmacro %}

{#- count cascode devices on the line gc, each carrying one unit's current -#}
{% macro cascodes(prefix, drain, source, count) -%}
{% for i in range(count) -%}
{{ d.nfet(prefix ~ '_' ~ i, drain, 'gc', source, s.cascode.device.w, s.cascode.device.l) }}
{% endfor -%}
{%- endmacro %}

{#- steering pair: a unit group's drain goes to node when on is high, else to vdd -#}
{% macro steer(name, group, node, on, off) -%}
{{ d.nfet(name ~ 'T', node, on, group, s.switch.w, s.switch.l) }}
{{ d.nfet(name ~ 'F', 'vdd', off, group, s.switch.w, s.switch.l) }}
{%- endmacro %}

{% for name in ['x', 'y', 'y1', 'y2'] %}
{{ cell(name, s[name]) }}
{% endfor %}

* gain-code decoder: bit complements and the code-0 line z0
.subckt vga_decode vdd vss g0 g1 g2 g3 g0b g1b g2b g3b z0 z0b
{% for i in range(4) -%}
{{ d.nfet('MN' ~ i, 'g' ~ i ~ 'b', 'g' ~ i, 'vss', s.logic.n.w, s.logic.n.l) }}
{{ d.pfet('MP' ~ i, 'g' ~ i ~ 'b', 'g' ~ i, 'vdd', s.logic.p.w, s.logic.p.l) }}
{{ d.nfet('MZN' ~ i, 'z0', 'g' ~ i, 'vss', s.logic.n.w, s.logic.n.l) }}
{% endfor -%}
{{ d.pfet('MZP0', 'z0', 'g0', 'zp1', s.logic.p.w, s.logic.p.l) }}
{{ d.pfet('MZP1', 'zp1', 'g1', 'zp2', s.logic.p.w, s.logic.p.l) }}
{{ d.pfet('MZP2', 'zp2', 'g2', 'zp3', s.logic.p.w, s.logic.p.l) }}
{{ d.pfet('MZP3', 'zp3', 'g3', 'vdd', s.logic.p.w, s.logic.p.l) }}
{{ d.nfet('MZBN', 'z0b', 'z0', 'vss', s.logic.n.w, s.logic.n.l) }}
{{ d.pfet('MZBP', 'z0b', 'z0', 'vdd', s.logic.p.w, s.logic.p.l) }}
.ends vga_decode

.subckt vga vdd vss iref g0 g1 g2 g3 in out
{% set sw = s.study_switches | default(false) -%}
{% set gin = 'inx' if sw else 'in' -%}
{% set gxg = 'gxg' if sw else 'gxm' -%}
{% set nyd = 'nyd' if sw else 'ny' -%}
{% if sw -%}
* study switches: the port, the Gx- generator and the DAC side of ny let go in sleep, and the bias lines
* are pulled to vss
Sin in inx awake 0 study_switch
Sgx gxg gxm awake 0 study_switch
Sny nyd ny awake 0 study_switch
{% for line in ['iref', 'xf', 'gy1', 'gy2', 'pp', 'gc'] -%}
Soff{{ line }} {{ line }} vss sleep 0 study_switch
{% endfor -%}
{% for node in s.study_precharge | default([]) -%}
Spre{{ node }} {{ node }} pre_{{ node }} boost 0 study_switch
{% endfor -%}
{% endif -%}
XD vdd vss g0 g1 g2 g3 g0b g1b g2b g3b z0 z0b vga_decode

* DAC line from the reference pin
{{ units('MI', 'iref', 'iref', s.iref_units, s.nunit) }}

* Iy: one unit always, 2, 4, 8 and 16 units steered by the bits, more at code 0. The main DAC feeds
* the Y1 sum node yr, and a second one of the same units feeds the y converter's loop at ny.
{% for dac, node in [('', 'yr'), ('L', nyd)] -%}
{{ units('MY' ~ dac, node, 'iref', 1, s.nunit) }}
{% for bit in range(4) -%}
{{ units('MG' ~ dac ~ bit, 'dg' ~ dac ~ bit, 'iref', s.bits[bit], s.nunit) }}
{{ steer('MSG' ~ dac ~ bit, 'dg' ~ dac ~ bit, node, 'g' ~ bit, 'g' ~ bit ~ 'b') }}
{% endfor -%}
{{ units('MGZ' ~ dac, 'dgz' ~ dac, 'iref', s.code0_y_units, s.nunit) }}
{{ steer('MSGZ' ~ dac, 'dgz' ~ dac, node, 'z0', 'z0b') }}
{% endfor %}
* IB2 sinks of the x references, raised at code 0 by the same factor as Iy
{% for half in ['a', 'b'] -%}
{{ units('MX' ~ half, 'xc' ~ half, 'iref', s.ib2_units, s.nunit) }}
{{ cascodes('MKX' ~ half, 'xd' ~ half, 'xc' ~ half, s.ib2_units) }}
{{ units('MXZ' ~ half, 'xzc' ~ half, 'iref', s.code0_ib2_units, s.nunit) }}
{{ cascodes('MKXZ' ~ half, 'xz' ~ half, 'xzc' ~ half, s.code0_ib2_units) }}
{{ steer('MSX' ~ half, 'xz' ~ half, 'xd' ~ half, 'z0', 'z0b') }}
{% endfor %}
{#- The DAC's units sit with their drains at yr, under the Y1 sinks, and the IB2 sinks' drains are the x
    references' drains, several hundred mV higher. Cascodes hold the IB2 units' drains at rc, a replica of
    the self-cascode voltage under the Y1 line, so both groups copy the gate line at one drain voltage. -#}
* cascode line gc: a cascode device over its own self-cascode hold, fed through a pfet mirror
{% set cas = s.cascode -%}
{{ units('MKU', 'kp', 'iref', cas.feed_units, s.nunit) }}
{{ d.pfet('MKP', 'kp', 'kp', 'vdd', cas.mirror.w, cas.mirror.l) }}
{{ d.pfet('MKQ', 'gc', 'kp', 'vdd', cas.mirror.w, cas.mirror.l) }}
{{ cascodes('MKR', 'gc', 'rc', cas.feed_units) }}
{{ d.chain('n', 'MKH', 'rc', 'gc', 'vss', [[cas.hold.w, cas.hold.l]] * cas.hold.count) }}

* IBY sinks of the y references, with more units steered in by the gain bits
{% for half in ['a', 'b'] -%}
{{ units('MY' ~ half | upper, 'yd' ~ half, 'iref', s.iby_units, s.nunit) }}
{% for bit in range(4) if s.iby_bits[bit] -%}
{{ units('MYG' ~ half | upper ~ bit, 'ydg' ~ half ~ bit, 'iref', s.iby_bits[bit], s.nunit) }}
{{ steer('MSYG' ~ half | upper ~ bit, 'ydg' ~ half ~ bit, 'yd' ~ half, 'g' ~ bit, 'g' ~ bit ~ 'b') }}
{% endfor -%}
{% endfor -%}

{% if s.x.shift or s.y.shift or s.y1.shift or s.y2.shift -%}
* level-shift bias line
{{ units('MP', 'pb', 'iref', s.shift_line_units, s.nunit) }}
{{ d.pfet('MPD', 'pb', 'pb', 'vdd', s.x.shift_bias.w, s.x.shift_bias.l) }}
{% endif -%}

* Gx- line: a replica of the quad unit on a long pfet stack
{{ units('MQ', gxg, 'iref', s.generator.units, s.nunit) }}
{{ d.pfet('MQR', gxg, gxg, 'qs', s.generator.replica.w, s.generator.replica.l, s.generator.replica.fingers * s.generator.replica_units) }}
{{ d.chain('p', 'MQS', 'qs', gxg, 'vdd', [[s.generator.stack.w, s.generator.stack.l]] * s.generator.stack.count) }}

* x converter: in on Gx+, oa folded back onto in
XX vdd vss {{ gin }} gxm xda xdb xf {{ gin }} pb{% if s.x.boost_supply %} z0b{% endif %} vga_x
{{ units('MF', 'xf', 'xf', s.fold_units, s.nunit) }}
{{ units('MFC', gin, 'xf', s.fold_units, s.nunit) }}

{#- The Y1 references' sinks return their current to yr, where the main DAC and a Y2 copy take it out,
    so the sum of the two Y1 references equals Y2 + Iy by Kirchhoff's law whatever the sinks' mismatch.
    The y converter runs its own loop at ny on the second DAC and sets the sinks' gate line from its
    split output through a line unit over a self-cascode hold, which holds yr a few UT above vss. -#}
* y converter: Y2 through its copy line, Y1 sensed at its split output
XY vdd vss ny gxm yda ydb gy2 ny gy1 pb{% for b in s.y.bit_supply %} g{{ b.bit }}b{% endfor %} vga_y
* MOS capacitor on ny, which slows the y loop out of the way of the y converter's local loops
{{ d.pfet('MCY', 'vdd', 'ny', 'vdd', s.ny_cap.w, s.ny_cap.l) }}
{{ units('MY2', 'gy2', 'gy2', s.y2_line_units, s.small) }}
{{ units('MY2C', nyd, 'gy2', s.y2_line_units, s.small) }}
{{ units('MY2R', 'yr', 'gy2', s.y2_line_units, s.small) }}
{% for i in range(s.y1_line_units) -%}
{{ d.chain('n', 'MY1_' ~ i, 'gy1', 'gy1', 'gy1m', [[s.nunit.w, s.nunit.l_top], [s.nunit.w, s.nunit.l]]) }}
{% endfor -%}
* the line's self-cascode hold: a weak device on the same gate, which keeps gy1m a few UT above vss
{{ d.chain('n', 'MYH', 'gy1m', 'gy1', 'vss', [[s.y1_hold.w, s.y1_hold.l]] * s.y1_hold.count) }}

* output cells, their references at half of Y1 and of Y2
{% for half in ['a', 'b'] -%}
{% for i in range(s.y1_sink_units) -%}
{{ d.chain('n', 'MY1' ~ half | upper ~ '_' ~ i, 'y1d' ~ half, 'gy1', 'yr', [[s.nunit.w, s.nunit.l_top], [s.nunit.w, s.nunit.l]]) }}
{% endfor -%}
{% endfor -%}
{% for half in ['a', 'b'] -%}
{{ units('MY2' ~ half | upper, 'y2c' ~ half, 'gy2', s.y2_line_units // 2, s.small) }}
{{ cascodes('MKY2' ~ half | upper, 'y2d' ~ half, 'y2c' ~ half, s.cascode.y2_devices) }}
{% endfor -%}
XO1 vdd vss {{ gin }} gxm y1da y1db out pp pb{% for b in s.y1.bit_supply %} g{{ b.bit }}b{% endfor %} vga_y1
XO2 vdd vss {{ gin }} gxm y2da y2db pp out pb vga_y2

* push-pull mirror
{{ units('MPP', 'pp', 'pp', s.push_pull_units, s.nunit) }}
{{ units('MPC', 'out', 'pp', s.push_pull_units, s.nunit) }}
.ends vga
