* Ring pair of the converter
* SPDX-License-Identifier: Apache-2.0
.include ring.spice

.subckt cco IP IN EN RDY CKP CKN DVDD VSS
*.PININFO IP:I IN:I EN:I RDY:I CKP:O CKN:O DVDD:B VSS:B
XP IP EN RDY CKP DVDD VSS ring
XN IN EN RDY CKN DVDD VSS ring
.ends cco
