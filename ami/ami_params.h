// ami_params.h: the IBIS-AMI parameter string (AMI_parameters_in) read into a tree.
//
// The string is a tree of parenthesised branches: (root (name value ...) (name (sub value)) ...).
// Each branch has a name, then atoms (plain words or "quoted strings") and child branches in
// any order. Nothing here knows the model's names: the device's model reads the tree.
#pragma once

#include <string>
#include <vector>

namespace ami {

struct ParamNode {
    std::string name;
    std::vector<std::string> atoms;
    std::vector<ParamNode> children;
};

// The whole string as one tree; throws ami::Refusal ("the parameter string is garbled: ...",
// "text after the parameter tree: ...") when it is not exactly one.
ParamNode parse_param_tree(const char *text);

}  // namespace ami
