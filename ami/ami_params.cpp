// ami_params.cpp: the IBIS-AMI parameter string read into a tree (see ami_params.h).
#include "ami_params.h"

#include <cctype>
#include <cstddef>
#include <string>

#include "ami_model.h"

namespace ami {

namespace {

struct Parser {
    const char *s;
    size_t i = 0;
    std::string err;

    void skip() {
        while (s[i] && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    }
    bool atom(std::string &out) {
        skip();
        out.clear();
        if (s[i] == '"') {
            ++i;
            while (s[i] && s[i] != '"') out += s[i++];
            if (s[i] != '"') { err = "an unterminated string"; return false; }
            ++i;
            return true;
        }
        while (s[i] && !std::isspace(static_cast<unsigned char>(s[i])) && s[i] != '(' && s[i] != ')')
            out += s[i++];
        if (out.empty()) { err = "a name or value expected at character " + std::to_string(i); return false; }
        return true;
    }
    bool node(ParamNode &n) {
        skip();
        if (s[i] != '(') { err = "'(' expected at character " + std::to_string(i); return false; }
        ++i;
        if (!atom(n.name)) return false;
        for (;;) {
            skip();
            if (s[i] == ')') { ++i; return true; }
            if (!s[i]) { err = "the string ends inside (" + n.name; return false; }
            if (s[i] == '(') {
                n.children.emplace_back();
                if (!node(n.children.back())) return false;
            } else {
                n.atoms.emplace_back();
                if (!atom(n.atoms.back())) return false;
            }
        }
    }
};

}  // namespace

ParamNode parse_param_tree(const char *text) {
    if (!text) throw Refusal("no parameter string");
    Parser ps{text, 0, std::string()};
    ParamNode root;
    if (!ps.node(root)) throw Refusal("the parameter string is garbled: " + ps.err);
    ps.skip();
    if (text[ps.i]) throw Refusal("text after the parameter tree: '" + std::string(text + ps.i) + "'");
    return root;
}

}  // namespace ami
