# ------------------------------------------------------------------------------
# wire.tcl  one calibration wire, drawn and extracted by Magic
# ------------------------------------------------------------------------------

{% macro wire(net, bottom, top) %}
    box values 0um {{ bottom }}um {{ length }}um {{ top }}um
    paint {{ layer }}
    box values 0um {{ bottom }}um 0um {{ top }}um
    label {{ net }}_a c {{ layer }}
    port make
    box values {{ end }}um {{ bottom }}um {{ end }}um {{ top }}um
    label {{ net }}_b c {{ layer }}
{% endmacro %}
if {[catch {

    # ------------------------------------------------------------------------------
    # layout
    # ------------------------------------------------------------------------------

    load {{ top_cell }}
{% if cell_x %}

    # cell row
{% for x in cell_x %}
    box values {{ x }}um 0um {{ x }}um 0um
    getcell {{ cell }}
{% endfor %}
    if {[lsearch -exact [cellname list children {{ top_cell }}] {{ cell }}] < 0} {
        error "cell {{ cell }} was not read"
    }
{% endif %}

    # wires
    # Each net has one port, at its start, because two ports on one net
    # crash extresist in Magic 8.3.629.
{% for net, bottom, top in wires %}
{{ wire(net, bottom, top) }}
{% endfor %}
{% include "_extract.tcl" %}

} message]} {
    puts stderr "wire.tcl: $message"
    exit 1
}
quit -noprompt
