* ------------------------------------------------------------------------------
* _probes.sp  output crossings, settling and levels of each probed tap
* ------------------------------------------------------------------------------
{% macro measure(probes, t) %}
{% for probe in probes %}
{% if probe.cross_ns is not none %}
meas tran {{ probe.name }}_cross when v({{ probe.node }})={{ t["vout_" ~ probe.edge] }} {{ probe.edge }}=1 td={{ "%.6f"|format(probe.cross_ns) }}n
meas tran {{ probe.name }}_settle when v({{ probe.node }})={{ probe.band_v }} {{ probe.edge }}=1 td={{ "%.6f"|format(probe.cross_ns) }}n
{% endif %}
{% if probe.held_ns is not none %}
meas tran {{ probe.name }}_held {{ "min" if probe.held_high else "max" }} v({{ probe.node }}) from={{ "%.6f"|format(probe.held_ns[0]) }}n to={{ "%.6f"|format(probe.held_ns[1]) }}n
{% endif %}
{% if probe.end_ns is not none %}
meas tran {{ probe.name }}_end find v({{ probe.node }}) at={{ "%.6f"|format(probe.end_ns) }}n
{% endif %}
{% endfor %}
{% endmacro %}
