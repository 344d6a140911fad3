* Wire-load scale: 1 for the estimated loads, 2 in the doubled-wire study
* SPDX-License-Identifier: Apache-2.0
.param wscale=1
