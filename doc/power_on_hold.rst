Power-on hold
=============

The converter has two supplies, and VDDA may come up long before VDDD. While VDDD is absent the level shifters from the controller have no defined output, so drv could leave the sensor on S and a capacitor integrating until OUT reaches its rail. The power-on hold (cell ``por``, on VDDA) keeps drv in reset for as long as VDDD is below about 0.7 V. Reset parks IIN at VREFL, closes every precharge switch and opens every swap and steering switch, so the selected capacitor sits at its start levels. Once VDDD is up the hold lets go and the controller's own reset, taken from RST_N, decides the state.

Circuit
-------

A sense node is pulled up by a long PMOS whose gate is VDDD, so it is fully on while VDDD is absent and conducts from the first few hundred millivolts of VDDA. An NMOS whose gate is also VDDD pulls the node down once VDDD passes about 0.7 V. The node and the shifted reset request enter a NOR, and an inverter drives drv's RST, so either one asserts reset. No node of the cell depends on the bias having started.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSS
     - supply
     - analog supply and ground
   * - VDDD
     - in
     - the controller's supply, sensed
   * - REQ
     - in
     - reset request from the controller, through its level shifter
   * - RST
     - out
     - reset of drv, high while VDDD is absent or REQ is high

With VDDD up the cell draws the current of the pull-up alone from VDDA, and with VDDD at 0 V only leakage. A DC sweep of VDDD on the sense pair alone (plain ngspice, kit models, the devices of the schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA current, VDDD nominal
     - VDDA current, VDDD at 0 V
     - VDDD where the node crosses half VDDA
   * - tt
     - 65 nA
     - 0.02 pA
     - 0.59 V
   * - ss_hot
     - 37 nA
     - 1.1 pA
     - 0.53 V
   * - ss_cold
     - 55 nA
     - 0.003 pA
     - 0.67 V
   * - ff_hot
     - 72 nA
     - 7.7 pA
     - 0.47 V
   * - ff, 3.6 V, -40 C
     - 112 nA
     - 0.004 pA
     - 0.60 V

Verification
------------

The pwrup bench brings VDDA up at the start, with 10 nA flowing in range 1 and the clock stopped, and VDDD 50 us later. RST_N starts high, so the controller's outputs stay unknown until its reset pulse after VDDD is up, as they would with VDDD absent. The post script fails unless drv's RST stays within 10% of VDDA from the moment VDDA reaches 95% until VDDD starts to rise. It prints the largest excursion of IIN from VREFL over that time, and the charge of the five periods after the first event that follows the reset, against 100 fC (row power_on_recovery, 20%).

.. list-table::
   :header-rows: 1

   * - Corner
     - q_err_pct
     - iin_mv
     - CPU s
   * - tt
     - 3.38
     - 0.015
     - 67
   * - ss_hot
     - 6.24
     - 0.026
     - 59
   * - ss_cold
     - 7.62
     - 0.014
     - 70
   * - ff_hot
     - 18.10
     - 0.018
     - 71

All are signoff sim dev runs on the schematic. In a plain ngspice run of the same deck at tt with the hold taken out (drv's RST straight from the level shifter), RST stayed at 0 V while VDDD was absent, OUT ran to 0 V within 20 us, IIN rose to 58 mV above VREFL by 50 us, and the post script failed on the hold check. At ff_hot the figure sits close to the limit, as the reset bench's does (18.16% in CI). Its cause was not studied here.
