"""Layout generators: Magic Tcl that draws the cells with the kit's device generators."""
