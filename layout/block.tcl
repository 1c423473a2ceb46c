# ----------------------------------------------------------------------------
# block.tcl   one block alone into build/layout/BLOCK.gds
# ----------------------------------------------------------------------------

# Run by make layout-block BLOCK=bg_ota, so that a block can be checked
# before bg_core places it.

set block $::env(BLOCK)
source layout/draw.tcl
source layout/$block.tcl
load $block
select top cell
gds write build/layout/$block.gds
quit -noprompt
