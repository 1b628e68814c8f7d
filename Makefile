# wobbl

# The flow characterises the IHP SG13G2 pads only; the machine's own PDK may differ.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
TCLSH ?= tclsh

.PHONY: flow study setup test signoff clean

flow: setup
	$(TCLSH) bin/wobbl flows/sg13g2_io.tcl

study: setup
	$(TCLSH) bin/wobbl flows/study.tcl

test: setup
	$(TCLSH) tests/all.tcl

signoff: flow
	signoff run signoff/wobbl.toml

setup:
	bin/wobbl-setup

clean:
	rm -rf build
