* ============================================================================
* sensor.inc : diode-pair sensor model with its source resistance
* ============================================================================
* The deck sets, before including this file:
*   sensor_k    share of dVbe(T) applied (1 reads the sensor, 0 shorts it)
*   sensor_dv   extra differential input, V (known-answer runs)
* and provides the node cmstep (0 V unless a common-mode step is applied).
* dVbe = ln(8) kT/q; CM Vbe(T) = 0.65 V - 1.8 mV/K (T - 27 C).

* ---- Diode pair ------------------------------------------------------------
bsenp  sensp cmstep v = 0.65 - 1.8m*(temper-27)
+                       + 0.5*(sensor_k*ln(8)*8.617333e-5*(temper+273.15) + sensor_dv)
bsenn  sensn cmstep v = 0.65 - 1.8m*(temper-27)
+                       - 0.5*(sensor_k*ln(8)*8.617333e-5*(temper+273.15) + sensor_dv)

* ---- Source resistance, 1 kohm and 1 pF a leg -------------------------------
rsenp  sensp inp  1k
csenp  inp   0    1p
rsenn  sensn inn  1k
csenn  inn   0    1p
