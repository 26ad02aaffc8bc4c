# ------------------------------------------------------------------------------
# spine.tcl  one spine row, drawn and extracted by Magic
# ------------------------------------------------------------------------------

if {[catch {

    # ------------------------------------------------------------------------------
    # layout
    # ------------------------------------------------------------------------------

    load {{ top_cell }}

    # cells
{% for instance, cell, x in cells %}
    box values {{ x }}um 0um {{ x }}um 0um
    getcell {{ cell }}
    identify {{ instance }}
{% endfor %}
{% for cell in cells|map(attribute=1)|unique %}
    if {[lsearch -exact [cellname list children {{ top_cell }}] {{ cell }}] < 0} {
        error "cell {{ cell }} was not read"
    }
{% endfor %}

    # wires and pads, then contacts from the bottom up, so that no
    # metal painted later overwrites a contact
{% for layer, x1, y1, x2, y2 in paint %}
    box values {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
    paint {{ layer }}
{% endfor %}

    # labels
    # Each net has one port, at its driver, because two ports on one net
    # crash extresist in Magic 8.3.629.
{% for name, layer, x1, y1, x2, y2, port in labels %}
    box values {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
    label {{ name }} c {{ layer }}
{% if port %}
    port make
{% endif %}
{% endfor %}

{% include "_extract.tcl" %}

} message]} {
    puts stderr "spine.tcl: $message"
    exit 1
}
quit -noprompt
