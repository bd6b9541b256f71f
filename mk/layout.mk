# ----------------------------------------------------------------------------
# layout.mk : drawn column and its picture
# ----------------------------------------------------------------------------

KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
LAYOUT_BUILD := build/gds
LAYOUT_PATH  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/tg_column.gds $(LAYOUT_BUILD)/tg_column.png

$(LAYOUT_BUILD)/tg_column.gds: layout/tg_column.py cells/tg_column.sp cells/tg_colper.sp cells/tg_wdrv.sp
	mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_PATH) $(KLAYOUT) -zz -r layout/tg_column.py -rd out=$@

$(LAYOUT_BUILD)/tg_column.png: layout/tg_column_png.py $(LAYOUT_BUILD)/tg_column.gds
	KLAYOUT_PATH=$(LAYOUT_PATH) $(KLAYOUT) -zz -r layout/tg_column_png.py -rd gds=$(LAYOUT_BUILD)/tg_column.gds -rd out=$@

# The committed picture of the datasheet is remade from the built layout.
layout-picture: $(LAYOUT_BUILD)/tg_column.png
	cp $< doc/tg_column_layout.png
