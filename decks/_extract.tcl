    # ------------------------------------------------------------------------------
    # _extract.tcl  flat extraction shared by the layout scripts
    # ------------------------------------------------------------------------------

    # ------------------------------------------------------------------------------
    # extraction
    # ------------------------------------------------------------------------------

    # Flatten before extracting, because a hierarchical extraction keeps the
    # wire's full substrate capacitance over the cells and writes the cells'
    # .ext files into the kit. The cells' ports become plain labels, so that
    # extresist takes only the drawn nets' own ports as drive points.
    flatten -noports {{ flat_cell }}
    load {{ flat_cell }}
    save {{ flat_cell }}

    extract style {{ style }}
    if {[extract list style] ne "{{ style }}"} {
        error "extract style {{ style }} is not known to Magic"
    }
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
