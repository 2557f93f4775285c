* ${mode}, ${convention} extrapolation
Vpad_${mode}_${convention} pad_${mode}_${convention} drive dc 0
${sources}
