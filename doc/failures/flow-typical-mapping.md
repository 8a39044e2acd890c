# Flow: synthesis Liberty set in the wrong place

## Symptom

flow/config.mk set LIB_FILES to the slow corner's Liberty so that ABC would map the logic in the delays that bind, and doc/logic.md said that it did. The synthesis log of every flow run (1_2_yosys.log) shows ABC reading sky130_fd_sc_hd__tt_025C_1v80.lib from the platform's folder instead.

## Cause

The stock flow reads the design's configuration first and the platform's config.mk after it, and the platform assigns LIB_FILES without a condition, so the design's value is lost. Nothing in the flow's output named the Liberty that ABC used, and the gain of the hierarchical mapping (doc/failures/flow-flat-mapping.md) was taken to be the gain of both settings.

## Fix

The setting is removed, and the documents say that ABC maps at typical. An `override` of LIB_FILES does reach ABC. It was tried on the committed RTL by running the flow to the clock tree and timing the placed design at ss_100C_1v60 with placement parasitics. Before placement the worst register path improved from -1.21 to -0.95 ns, but after placement and the flow's repair it was -1.65 ns against -1.42 ns with the typical mapping, so the override is not kept.
