sampled charge probe: known answer of the noise bench's probe
* ============================================================================
* sampled_charge.sp  charge probe of a sampling network with a gate on top
* ============================================================================

* Input resistance into the bottom plate, Cs to the top plate, a gate
* capacitance beyond a 0 V break source, and the top-plate switch to ground.
* The frozen top-plate charge over Cs has a variance of kT (Cs + Cg) / Cs^2.
.temp 85

VIN   IN 0  DC 0 AC 1
RB    IN B  500
CBP   B  0  48f
CS    B  T  432f
VMB   G  T  0
CG    G  0  125f
RT    T  0  3k

* probe as in benches/noise.sp
FQ    0  Q  VMB 1
CQ    Q  0  432f
RQ    Q  0  1e9 noise=0
BCHG  CHARGE  0 V = V(B) - V(T) + V(Q)
BVOLT VOLTAGE 0 V = V(B) - V(T)

.control
noise v(charge) vin dec 50 1meg 1t 1
print onoise_total
setplot const
noise v(voltage) vin dec 50 1meg 1t 1
print onoise_total
.endc
.end
