# Output common-mode offset of the switched-capacitor CMFB

With the PMOS output sources at 20 units of the ibp diode, the output common mode settled 32 mV below vocm at tt. A switched-capacitor CMFB places cmc at the bias voltage plus the output error, so the output common mode is off by however far the needed source gate voltage lies from the ibp diode voltage, and no loop gain reduces it. The NMOS drivers run at a higher drain voltage than their mirror and also carry the 1 uA sinks, so the sources needed about 3.9 uA more each than 20 units give. The sources are now 24 units, which brings the imbalance that ota_loops prints (cm_trim_ua) to -0.6 uA at tt, and the transfer common mode to 1.49 V.
