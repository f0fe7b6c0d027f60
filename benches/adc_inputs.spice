* ----------------------------------------------------------------------------
* adc_inputs.spice: the eight DC inputs of adc_dc and adc_tri
* ----------------------------------------------------------------------------
* The including deck sets vref, vcm and lsb.

* ---- Inputs
* Code centres nearest +0.98, -0.98, +0.70, -0.70, +0.42, -0.42, +0.14 and
* -0.14 V (codes 1013, 10, 870, 153, 727, 296, 583, 440), one conversion each.
* The sign alternates, as when the chip's multiplexer moves between channels
* at opposite ends of the range, so every conversion follows a large step.
* Each step lands at k = 0, 100 ns into the conversion, with a 1 ns edge.
.param d0={(1013.5)*lsb-vref} d1={(10.5)*lsb-vref}  d2={(870.5)*lsb-vref} d3={(153.5)*lsb-vref}
.param d4={(727.5)*lsb-vref}  d5={(296.5)*lsb-vref} d6={(583.5)*lsb-vref} d7={(440.5)*lsb-vref}
vinp vinp_src 0 pwl(0 {vcm+d0/2} 36.6u {vcm+d0/2} 36.601u {vcm+d1/2} 56.6u {vcm+d1/2} 56.601u {vcm+d2/2}
+ 76.6u {vcm+d2/2} 76.601u {vcm+d3/2} 96.6u {vcm+d3/2} 96.601u {vcm+d4/2} 116.6u {vcm+d4/2} 116.601u {vcm+d5/2}
+ 136.6u {vcm+d5/2} 136.601u {vcm+d6/2} 156.6u {vcm+d6/2} 156.601u {vcm+d7/2})
vinn vinn_src 0 pwl(0 {vcm-d0/2} 36.6u {vcm-d0/2} 36.601u {vcm-d1/2} 56.6u {vcm-d1/2} 56.601u {vcm-d2/2}
+ 76.6u {vcm-d2/2} 76.601u {vcm-d3/2} 96.6u {vcm-d3/2} 96.601u {vcm-d4/2} 116.6u {vcm-d4/2} 116.601u {vcm-d5/2}
+ 136.6u {vcm-d5/2} 136.601u {vcm-d6/2} 156.6u {vcm-d6/2} 156.601u {vcm-d7/2})
