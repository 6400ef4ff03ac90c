{#- control block of every bench, in the sign-off or the tool's form -#}
{% macro control(tool, candidates, settle=false) %}
.control
{% if settle %}
* If the operating point fails, ngspice settles the circuit by a transient
* of 20 us at full supply in 1 ns steps, longer than the receiver's bias
* takes to settle. Its own default of 100 ns steps fails on the extracted
* link at ss_cold, and 2 us leaves the bias unsettled and the link stuck.
optran 1 1 1 1n 20u 0
{% endif %}
{% if tool %}
set num_threads=1
set filetype=binary
{% for candidate in candidates %}
{% if not loop.first %}
{% for name, value in candidate.items() %}
alterparam {{ name }}={{ value }}
{% endfor %}
reset
{% endif %}
echo "misa: candidate = {{ loop.index0 }}"
{{ caller(loop.index0) -}}
destroy all
{% endfor %}
echo "misa: done = 1"
{% else %}
{{ caller(none) -}}
{% endif %}
.endc
{% endmacro %}

{#- models, corner and cells of the tool's form -#}
{% macro setup(tool, lines) %}
{% if tool %}
* ------------------------------------------------------------------------------
* Tool set-up
* ------------------------------------------------------------------------------
{% for line in lines %}
{{ line }}
{% endfor %}

{% endif %}
{% endmacro %}

{#- linear solver of every bench -#}
{% macro solver() %}
* KLU in place of ngspice's default sparse solver. At -40 degC the armed
* receiver's bias stack makes the default solver fill in densely, and KLU gives
* the same figures for about a third of the CPU.
* rshunt puts 100 Tohm from every node to ground. At ss_cold the nodes between
* off devices, such as those of the driver's clamp stack, carry femtoamps, and
* without the shunt KLU finds no operating point for some extracted layouts.
* The shunts draw under 0.1 nA in all.
.options klu
.options rshunt=1e14

{% endmacro %}
