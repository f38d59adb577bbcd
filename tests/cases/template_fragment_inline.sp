demo bench with a fragment inside a line
Xa ${fragment template_fragments/load.sp}
