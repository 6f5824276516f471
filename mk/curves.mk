# Datasheet curves outside CI: transistor runs at tt recorded into doc/curves, then plotted with gnuplot

CURVES_CONFIG := curves/curves.toml

.PHONY: curves curve-data plots

curves: curve-data
	$(MAKE) plots

# gain_curve and level_curve side by side, then the wake bench
curve-data: all build/seq/wake_sequencer.vvp
	@rm -rf build/curves
	@mkdir -p build/curves
	@signoff sim $(CURVES_CONFIG) gain_curve --corner tt --samples 0 --out build/curves/gain_curve \
	  > build/curves/gain_curve.log 2>&1 & gain=$$!; \
	signoff sim $(CURVES_CONFIG) level_curve --corner tt --samples 0 --out build/curves/level_curve \
	  > build/curves/level_curve.log 2>&1 & level=$$!; \
	status=0; \
	wait $$gain || { echo "curves: gain_curve failed, see build/curves/gain_curve.log"; status=1; }; \
	wait $$level || { echo "curves: level_curve failed, see build/curves/level_curve.log"; status=1; }; \
	exit $$status
	@signoff sim $(CURVES_CONFIG) wake_curve --corner tt --samples 0 --out build/curves/wake_curve \
	  > build/curves/wake_curve.log 2>&1 || { echo "curves: wake_curve failed, see build/curves/wake_curve.log"; exit 1; }
	tclsh scripts/curve_tables.tcl build/curves doc/curves

# From the recorded tables only; the blocker table comes from make sweeps
plots:
	tclsh scripts/plot_curves.tcl doc/curves
