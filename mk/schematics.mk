# schematic pictures for the docs, not part of all

# xschem draws the SVG without a display, and rsvg-convert turns it into a PNG
# because ImageMagick fails on xschem's SVG
SCHEMATIC_PNGS := doc/comparator.png

.PHONY: schematics-png
schematics-png: $(SCHEMATIC_PNGS)

$(SCHEMATIC_PNGS): doc/%.png: cells/%.sch
	@mkdir -p build/doc $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -x -q \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' --svg --plotfile $(CURDIR)/build/doc/$*.svg $<
	rsvg-convert -b white -w 1600 build/doc/$*.svg -o $@
