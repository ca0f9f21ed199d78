* One array's bottom-plate switch boxes, sized by bit weight
.subckt keesar_plates B8 B7 B6 B5 B4 B3 B2 B1 B0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VCM VDD VSS
Xbox8 B8 UP8 DN8 VREF VCM VDD VSS keesar_swbox k=16
Xbox7 B7 UP7 DN7 VREF VCM VDD VSS keesar_swbox k=8
Xbox6 B6 UP6 DN6 VREF VCM VDD VSS keesar_swbox k=4
Xbox5 B5 UP5 DN5 VREF VCM VDD VSS keesar_swbox k=2
Xbox4 B4 UP4 DN4 VREF VCM VDD VSS keesar_swbox k=1
Xbox3 B3 UP3 DN3 VREF VCM VDD VSS keesar_swbox k=1
Xbox2 B2 UP2 DN2 VREF VCM VDD VSS keesar_swbox k=1
Xbox1 B1 UP1 DN1 VREF VCM VDD VSS keesar_swbox k=1
Xbox0 B0 UP0 DN0 VREF VCM VDD VSS keesar_swbox k=1
.ends keesar_plates
