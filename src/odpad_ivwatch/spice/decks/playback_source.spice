B${table}_${mode}_${convention} pad_${mode}_${convention} 0 i = pwl(${argument},
${rows})
