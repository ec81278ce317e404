* cesta_core integrator, control loop and charge capacitors

.subckt cesta_core VCM VCTL S VINT X COFF REL RELB IB_OPA IB_OTA PD PDB VDD VSS

* integrator
XOPA VCM S VINT IB_OPA PD PDB VDD VSS cesta_opamp

* C_INT, eight 1 pF units
* 8 pF keeps the feedback factor near 0.3 with 16 pF and the pads on S
XCI1 VINT S cap_cmim w=25.8u l=25.8u
XCI2 VINT S cap_cmim w=25.8u l=25.8u
XCI3 VINT S cap_cmim w=25.8u l=25.8u
XCI4 VINT S cap_cmim w=25.8u l=25.8u
XCI5 VINT S cap_cmim w=25.8u l=25.8u
XCI6 VINT S cap_cmim w=25.8u l=25.8u
XCI7 VINT S cap_cmim w=25.8u l=25.8u
XCI8 VINT S cap_cmim w=25.8u l=25.8u

* C_OFF, one unit of the same array, stepped by the phase logic
XCOF S COFF cap_cmim w=25.8u l=25.8u

* control OTA and series NMOS
XOTA VINT VCTL X REL RELB IB_OTA PD VDD VSS cesta_ota

.ends cesta_core
