Model of errors and noise
=========================

``colqdac/model.py`` predicts what CI cannot simulate on transistors: long records, two tones, the
out-of-band floor with quantization, and the calibration over many mismatch draws. It is built
from the same physics as the code generator, but takes every figure from block simulations of the
drawn array and bank at each corner, and it gives every unit its own conductance.

Equations
---------

Sample k connects the n_k units of its code to the reference of its sign for one period T_S. At
the start of the sample the units that change state move charge onto BB, and then BB relaxes
toward the Thevenin voltage of the array and the load::

    dV_k = sum over bits b of [N_b,off ((C_off + g d_b,off) (V_ref' - V) + Q_inj)
                               - N_b,on (C_on + g d_b,on) (V_ref - V)] / C_k
    G_k  = S_k / (1 + R_src S_k),  S_k = sum of g_i over the units that are on
    C_k  = C_BB(trim) + (64 - n_k) C_a
    V_th = (G_k V_ref + G_load V_CM) / (G_k + G_load)
    V(t) = V_th + (V[k-1] + dV_k - V_th) exp(-(G_k + G_load) t / C_k)

C_on and C_off are the charges that a unit of bit 6 misses as it turns on and still delivers as it
turns off, and d_b is how much later bit b's gate moves than bit 6's. Each unit's conductance is
g_i = g_u (1 + sigma_u x_i), with one normal draw x_i for both references, because the rppd sets
most of it. The calibration trial holds BB at the reset level, charges it with code 64 to VREFH for
four samples, and keeps a trim bit while BB > TAP + V_os. Thermal noise is that of the conductance
on C_BB, S_v(f) = 4kT/G / (1 + (2 pi f C/G)^2), and quantization comes from the 8-bit codes
themselves. An R·C error e scales C_BB by (1 + e).

``tests/test_model.py`` checks one segment against its closed form, 4kTR of one resistor, the 40
dB a decade above the pole, a residual equal to the quantization alone with no mismatch and no
offset, the direction of the trim against the sign of the R·C error and of the offset, the charge
of a late gate, and parameter files that are missing, garbled or out of range.

Parameters
----------

The ``modelparams`` bench (``colqdac/modelparams.py``) measures the parameters on the corner's
cells, the array and bank extracted and the other blocks as schematics: the unit conductance and
the references' source resistance from the charge of whole samples with BB held, C_a and C_BB at
every trim from .ac of the core, C_on, C_off and Q_inject from the switching deck, TAP and the
reset level from .op, the comparator's offset by the offset bench's bisection and its sigma over
16 seeds of the kit's mismatch models, the sigma of one unit's conductance from 128 schematic units
in one run under the mismatch models, and each bit's gate edges from the edges deck. ``make
model-params`` records them for tt, ss_cold and ff_hot in ``colqdac/model_params/`` (generated
files).

.. include:: model_params.rst

Agreement with the transistors
------------------------------

The ``model`` bench runs ``modelparams`` at each corner and the model with those figures. At tt it
also runs the tone bench's transistor tone with the same codes and the same trim, and prints the
difference of the two HD3 figures (row model_hd3, at most 3 dB). The same model, swept in R·C error
at tt, is set against the tone bench's transistor sweep of ``make hd3-sweep`` (extracted array and
bank) below.

.. include:: model_sweep.rst

.. image:: model_sweep.png

A first model without the bits' own gate edges put its HD3 null near -0.1% of R·C and the
transistors' lies near +0.5%, so at the searched trim it gave -72.4 dBc against -67.4 dBc, 5.0 dB
apart. With each bit's edges from the ``edges`` deck the difference at tt was 2.3 dB with the old
driver; with the drawn driver it is 5.2 dB in CI, and row model_hd3 is open (``doc/failures.rst``).

The model's image is about -66 dBc at every R·C error, against -59 dBc on transistors. The model
leaves out what sets the transistors' image: the gate edges that move with the code within a
sample, the overlap of the switches' edges, and charge that the driver couples into BB.

Calibration residual
--------------------

``make model-records`` draws 1000 parts at each corner's figures: R·C spread uniformly over ±25%
around the typical product at trim 16, every unit's conductance and the comparator's offset drawn
from their sigmas. Each part is calibrated by the five trials and its tone run at the trim found.

.. include:: model_residual.rst

.. image:: model_residual.png

Two tones and the out-of-band floor
-----------------------------------

.. include:: model_twotone.rst

.. image:: model_twotone.png

.. include:: model_floor.rst

.. image:: model_floor.png
