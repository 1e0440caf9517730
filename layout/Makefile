# make -C layout layout, or make -f layout/Makefile layout from the root
HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(HERE)/..)
OUT := $(ROOT)/build/layout
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout rules plot clean

layout: $(OUT)/snoq_filter.gds

$(OUT)/snoq_filter.gds: $(HERE)/snoq_filter.tcl $(HERE)/extblock.py
	mkdir -p $(OUT)
	rm -f $(OUT)/snoq_filter.gds
	cd $(OUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(HERE)/snoq_filter.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 $(OUT)/magic.log; exit 1; }
	@test -s $(OUT)/snoq_filter.gds || { echo "magic wrote no GDS, see $(OUT)/magic.log"; exit 1; }
	$(PYTHON) $(HERE)/extblock.py $(OUT)/snoq_filter.gds $(OUT)/snoq_filter.gds

rules: layout
	$(PYTHON) $(HERE)/rules.py $(OUT)/snoq_filter.gds

plot: layout
	$(PYTHON) $(HERE)/plot.py $(OUT)/snoq_filter.gds $(ROOT)/doc/layout.png 900

clean:
	rm -rf $(OUT)
