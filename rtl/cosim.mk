IVERILOG ?= iverilog

# TRIM LOGIC FOR D_COSIM
PISVGA_TRIM_SOURCES := rtl/pisvga_trim.sv

# Decks load this with simulation="ivlng" and the path in sim_args. ngspice lowercases
# that path, so reference it relative to the run folder or through an all-lowercase root.
PISVGA_TRIM_VVP := build/rtl/pisvga_trim.vvp

$(PISVGA_TRIM_VVP): $(PISVGA_TRIM_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(PISVGA_TRIM_SOURCES)

.PHONY: trim-cosim
trim-cosim: $(PISVGA_TRIM_VVP)
