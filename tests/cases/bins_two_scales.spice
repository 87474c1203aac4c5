* two model files that disagree on the instance scale
.option scale=1.0u
.options parser scale=1.0n
