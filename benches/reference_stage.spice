* ------------------------------------------------------------------------------
* reference_stage.spice  reference, start-up and the line's input as load
* ------------------------------------------------------------------------------
* The supply, REF_ON and the kit's blocks come from the deck that includes it.

* ---- reference and start-up --------------------------------------------------
vpref   VDD VDD_REF   0
vpstart VDD VDD_START 0
xref    VDD_REF   0 REF_ON PB NB IB IBG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ab_ref
xtrim VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim_pins
xstart  VDD_START 0 REF_ON PB NB ZERO    ab_startup

* ---- next stages -------------------------------------------------------------
* IB feeds the mirror input through the probe, and IBG the comparator, which
* flags the line. The steering cells are idle and their outputs held.
vib      IB  ND 0
xmirror  VDD 0 REF_ON PB NG NC ND                   ab_mirror
xcore    VDD 0 NG NC ND 0 0 0 0 0 0 HOLD HOLD HOLD HOLD DUM ab_core
xdummy   VDD 0 REF_ON NG DUM                        ab_dummy
xbgood   VDD 0 REF_ON ZERO NG NC IBG BG             ab_bgood
vhold    HOLD 0 0.7
cwng     NG  0 50f
cwnc     NC  0 30f
cwdum    DUM 0 30f
