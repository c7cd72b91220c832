# ngspice can write two points under one time at numdgt=8, which the table reader refuses
NR == 1 || $1 != time { print }
{ time = $1 }
