Side effects of degenerating the folding sinks
==============================================

Four steps of the sink degeneration in ota_folded failed before the present one.

- With the resistor under the ibias diode and its mirrors, bias_pc sat only 0.22 V above ground at ss_cold
  and 1.6 V, and left xsink_pc 70 mV of drain voltage. The diode and its mirrors now stay plain, and cmref
  comes from a separate degenerated sink finger fed from bias_p.
- The bias_nc stack did not track the 0.15 to 0.19 V added under the sinks, so at ss_hot the cascodes went
  into triode at the low end of the swing and the gain over +-0.25 V fell to 44.6 dB. The same resistor now
  sits under xtriode_nc, which is shorter, and the sinks and cascodes are wider (74.7 dB at ss_hot).
- Degeneration raised cmref to 0.85 V at ss_cold, where the integrators' 1/0.15 NMOS refresh switches
  measured 1.3 Mohm. With 0.1 V of degeneration and wide sinks in weak inversion, cmref is 0.76 V.
- At 330/2 the sink gates swamped the 0.5 pF CMFB sense capacitors and the common-mode loop fell to about
  0.63 MHz. The sinks are now 165/1, and the common-mode loops run at 1.37 MHz or faster.
