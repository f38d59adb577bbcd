demo bench with a shared block
${fragment template_fragments/load.sp}
Vdd vdd 0 1.2
