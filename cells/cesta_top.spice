* cesta_top capacitance-to-period converter

.subckt cesta_top VDD VSS IREF EN SNS_A SNS_B SEL_SNS SEL_REF SEL_TST OSC

* references and bias, VRST sensed at the multiplexer
XBIAS IREF VCM VCTL VCMC VRST VRST VPRE IB_OPA IB_OTA IB_CMP IB_SRC PD PDB VDD VSS cesta_bias

* integrator and control loop
XCORE VCM VCTL S VINT X COFF REL RELB IB_OPA IB_OTA PD PDB VDD VSS cesta_core

* switched source and sink
XIREF S IB_SRC S3 S3B RST RSTB VDD VSS cesta_iref

* comparator, phase logic and power-down control
XCMP VINT VCMC CMP IB_CMP PD PDB VDD VSS cesta_comp
XPH CMP S3 S3B RST RSTB S2 PRE REL RELB COFF OSC EN PD PDB VDD VSS cesta_phase

* capacitor multiplexer, the sensor's pickup pin is the bus
XMUX SEL_SNS SEL_REF SEL_TST S3 RST S2 PRE X SNS_B S VRST VPRE SNS_A REF_A TST_A PD VDD VSS cesta_mux
XCAP REF_A TST_A SNS_B VSS cesta_caps
.ends cesta_top
