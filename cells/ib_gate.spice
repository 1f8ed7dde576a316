* IB gate lines of the two arrays: each passed from the bias while its array is awake and clamped off while it sleeps.
.subckt ib_gate VBP VBN VBPM VBNM PDMIN PDMINB PDMAX PDMAXB VDD VSS
* MINIMUM ARRAY
* The eight IB sources of the sleeping minimum array would otherwise push 200 uA through their
* triode M2 into OUT.
xpm VBP PDMIN VBPM VDD sg13_hv_pmos w=4u l=0.4u     $ about 1 kOhm to the IB gates, a pole far above any loop
xcm VBPM PDMINB VDD VDD sg13_hv_pmos w=4u l=0.4u

* MAXIMUM ARRAY
xpn VBN PDMAXB VBNM VSS sg13_hv_nmos w=4u l=0.45u
xcn VBNM PDMAX VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends ib_gate
