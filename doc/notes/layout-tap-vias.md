# Taps not tied to the supplies

After the bar fix, LVS found the NMOS bodies on a net named untied_substrate and the PMOS bodies on three separate wells, none of them on VSS or VDD.

Cause. The substrate and well taps were wired up to their Metal3 riser, but the Via2 that lands the riser on the VSS or VDD track of the band was missing.

Fix. Each tap riser ends in a Via2 on its supply track. LVS then matched all 104 devices and 21 ports.
