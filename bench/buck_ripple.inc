* ---------------------------------------------------------------
* buck_ripple.inc  VIN from the buck converter: a 2.5 MHz 50 mVpp
*                  triangle on vin_dc, through 1 Ohm
* ---------------------------------------------------------------
* The deck sets trimming and vin_dc and uses the node vin. While the
* trim procedure runs the supply is quiet.

.param ripple={trimming>0.5?0:0.05}

Vin      vin_dc_node 0    dc {vin_dc} ac 1
Vripple  vin_src vin_dc_node pulse({-ripple/2} {ripple/2} 0 200n 200n 1p 400n)
Rvin     vin_src vin      1
