* Control lines that write the operating point of every MOSFET in $fets to
* the file named by op_file, one device a line: ibd ibs vbs vds igidl igisl
* gbd gbs, as scripts/measure.tcl reads them.

echo "" > $op_file
foreach fet $fets
  let ibd = @{$fet}[ibd]
  let ibs = @{$fet}[ibs]
  let vbs = @{$fet}[vbs]
  let vds = @{$fet}[vds]
  let igidl = @{$fet}[igidl]
  let igisl = @{$fet}[igisl]
  let gbd = @{$fet}[gbd]
  let gbs = @{$fet}[gbs]
  echo "$fet $&ibd $&ibs $&vbs $&vds $&igidl $&igisl $&gbd $&gbs" >> $op_file
end
