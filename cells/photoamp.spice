* hoop-photoamp photocurrent channel, top level
.subckt photoamp vdd vss pd iout lo trim4 trim3 trim2 trim1 trim0
xbias vdd vss nbias pcasc pfc pg bias
xcore vdd vss pd pd lo trim4 trim3 trim2 trim1 trim0 nbias pfc x x icopy core
xmirror vdd vss icopy pcasc iout mirror
.ends photoamp
